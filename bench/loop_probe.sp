* ==============================================================================
* loop_probe.sp   ccia with the loop opened at the OTA outputs
* ==============================================================================
* ccia_loop with one probe on each OTA output (series voltage, shunt
* current). The choppers are held in phase 1. The including
* deck drives reset_level.

.include spice/ccia.sp
.include bench/sensor/bridge.sp

* supply and references
vsupply vdd 0 {vdd}
vref_src vref_in 0 0.1
rref     vref_in vref 1k
cref     vref 0 10p

* sensor
vsignal sig 0 0
xsensor inp inn sig bridge

* clock held high, reset from the including deck
rclk     clk vdd 1k
rrst     rst_n reset_level 1k
rshort   st_short 0 1k
rinject  st_inj 0 1k

* ccia, loop opened at the OTA outputs
xdut vdd 0 inp inn outp outn clk rst_n vref st_short st_inj drive_p drive_n op on
+ nul nul ccia_loop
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
.nodeset v(xdut.xclk.ph1)={vdd} v(xdut.xclk.ph2)=0
.nodeset v(xdut.xclk.ramp1a)=0 v(xdut.xclk.ramp1b)=0 v(xdut.xclk.late1)={vdd}
.nodeset v(xdut.xclk.ramp2a)={vdd} v(xdut.xclk.ramp2b)={vdd} v(xdut.xclk.late2)=0
