Eggmar input noise at 20 kHz, choppers held in phase 1
* ==============================================================================
* noise.sp   Input-referred noise estimate from .noise
* ==============================================================================
* ngspice has no periodic noise analysis, so the choppers are held in phase 1
* and the 20 kHz density is scaled by 1.11 for folding. The result is an
* estimate. The sensor's Hooge noise is left out (hooge=0) because it lies at
* base band in operation; the bridge resistors stay in as source impedance.

.include spice/ccia.sp
.include bench/sensor/bridge.sp

* supply and references
vsupply vdd 0 {vdd}
vref_src vref_in 0 0.1
rref     vref_in vref 50

* sensor
vsignal sig 0 dc 0 ac 1
xsensor inp inn sig bridge hooge=0

* clock held high, reset released
rclk     clk vdd 1k
rrst     rst_n vdd 1k
rshort   st_short 0 1k
rinject  st_inj 0 1k

* amplifier and converter load
xdut vdd 0 inp inn outp outn clk rst_n vref st_short st_inj ccia
cload_p outp 0 2p
cload_n outn 0 2p

* clock generator state for phase 1
* The phase latch has two stable states, so the operating point is steered to
* the one that a high clock holds.
.nodeset v(xdut.xclk.ph1)={vdd} v(xdut.xclk.ph2)=0
.nodeset v(xdut.xclk.ramp1a)=0 v(xdut.xclk.ramp1b)=0 v(xdut.xclk.late1)={vdd}
.nodeset v(xdut.xclk.ramp2a)={vdd} v(xdut.xclk.ramp2b)={vdd} v(xdut.xclk.late2)=0

.control
set num_threads=1
op
noise v(outp,outn) vsignal lin 3 19k 21k
setplot noise1
let density = inoise_spectrum[1]
let estimate = 1.11 * density * 1e9
let raw = density * 1e9
echo "noise_held_nv = $&raw"
echo "noise_nv = $&estimate"
.endc
.end
