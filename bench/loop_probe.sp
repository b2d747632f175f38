* ==============================================================================
* loop_probe.sp   ccia with the loop opened at the OTA outputs
* ==============================================================================
* The blocks are wired as in ccia, with one probe on each OTA output (series
* voltage, shunt current). The choppers are held in phase 1. The including
* deck drives reset_level.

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
