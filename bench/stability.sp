Eggmar loop stability, choppers held in phase 1
* ==============================================================================
* stability.sp   Differential and common-mode loop gain
* ==============================================================================
* The blocks are wired as in ccia, with the loop opened at the OTA outputs by
* one probe on each side (series voltage, shunt current). The two loops are
* excited in turn, differential and common mode, and each loop gain is
* combined from the voltage and current runs as T = (Tv Ti - 1)/(Tv + Ti + 2).

.include bench/sensor/bridge.sp

* supply and references
vsupply vdd 0 {vdd}
vref_src vref_in 0 0.1
rref     vref_in vref 50

* sensor
vsignal sig 0 0
xsensor inp inn sig bridge

* clock held high, reset released
rclk     clk vdd 1k
rrst     rst_n vdd 1k
rshort   st_short 0 1k
rinject  st_inj 0 1k

* ccia, loop opened at the OTA outputs
xbias  vbp vbn vocm vg vdd 0 bias
xclk   clk rst_n st_short st_inj ga gb gc gd p1 p2 p1b p2b sp sn rst vdd 0 clkgen
xchin  inp inn cp cn ga gb gc gd 0 chop_in
xcaps  cp cn xp xn on op tp tn 0 cap_array
xinj   vref tp tn sp sn vdd 0 st_drv
xresp  xp on vg rst vdd 0 pseudo_res
xresn  xn op vg rst vdd 0 pseudo_res
xota   xp xn drive_p drive_n cmc vbp vbn rst vdd 0 ota
xcmfb  op on vocm cmc vbp vdd 0 cmfb
xchout op on outp outn p1 p2 p1b p2b vdd 0 chop_out
cw_op  op  0 20f
cw_on  on  0 20f
cw_opn op  on 2f
cload_p outp 0 2p
cload_n outn 0 2p

* probes
vprobe_p op drive_p dc 0 ac 0
vprobe_n on drive_n dc 0 ac 0
iprobe_p 0 drive_p dc 0 ac 0
iprobe_n 0 drive_n dc 0 ac 0

* clock generator state for phase 1
* The phase latch has two stable states, so the operating point is steered to
* the one that a high clock holds.
.nodeset v(xclk.ph1)={vdd} v(xclk.ph2)=0
.nodeset v(xclk.ramp1a)=0 v(xclk.ramp1b)=0 v(xclk.late1)={vdd}
.nodeset v(xclk.ramp2a)={vdd} v(xclk.ramp2b)={vdd} v(xclk.late2)=0

.control
set num_threads=1
op

* differential voltage run
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 20 1k 1g
let tv_dm = -(v(drive_p) - v(drive_n)) / (v(op) - v(on))

* differential current run
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 180
ac dec 20 1k 1g
let load_dm = -(i(vprobe_p) - i(vprobe_n)) / 2
let ti_dm = (0.5 - load_dm) / load_dm

* common-mode voltage run
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 0
ac dec 20 1k 1g
let tv_cm = -(v(drive_p) + v(drive_n)) / (v(op) + v(on))

* common-mode current run
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 0
ac dec 20 1k 1g
let load_cm = -(i(vprobe_p) + i(vprobe_n)) / 2
let ti_cm = (0.5 - load_cm) / load_cm

* phase margins
* Each run left its ratio in its own plot, ac1 to ac4.
let loop_dm = (ac1.tv_dm * ac2.ti_dm - 1) / (ac1.tv_dm + ac2.ti_dm + 2)
let loop_cm = (ac3.tv_cm * ti_cm - 1) / (ac3.tv_cm + ti_cm + 2)
let gain_dm = db(loop_dm)
let gain_cm = db(loop_cm)
let phase_dm = 180 / pi * cph(loop_dm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac cross_dm when gain_dm=0 fall=1
meas ac cross_cm when gain_cm=0 fall=1
meas ac lag_dm find phase_dm at=cross_dm
meas ac lag_cm find phase_cm at=cross_cm
let pm = 180 + lag_dm
let cm_pm = 180 + lag_cm
let cross_dm_khz = cross_dm / 1e3
let cross_cm_khz = cross_cm / 1e3
echo "crossover_khz = $&cross_dm_khz"
echo "cm_crossover_khz = $&cross_cm_khz"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
