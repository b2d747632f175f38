* ==============================================================================
* held.sp   ccia at its operating point, choppers held in phase 1
* ==============================================================================
* The including deck drives sig.

.include spice/ccia.sp
.include bench/sensor/bridge.sp

* supply and references
vsupply vdd 0 {vdd}
vref_src vref_in 0 0.1
rref     vref_in vref 1k
cref     vref 0 10p

* sensor, Hooge noise left out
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
.nodeset v(xdut.xloop.xclk.ph1)={vdd} v(xdut.xloop.xclk.ph2)=0
.nodeset v(xdut.xloop.xclk.ramp1a)=0 v(xdut.xloop.xclk.ramp1b)=0 v(xdut.xloop.xclk.late1)={vdd}
.nodeset v(xdut.xloop.xclk.ramp2a)={vdd} v(xdut.xloop.xclk.ramp2b)={vdd} v(xdut.xloop.xclk.late2)=0

* loop state
* The closed loop also holds with both inputs near vdd, so the inputs are
* steered to the output common mode, as reset leaves them.
.nodeset v(xdut.xloop.xcore.xp)={0.71*vdd-0.22} v(xdut.xloop.xcore.xn)={0.71*vdd-0.22}
.nodeset v(xdut.op)={0.71*vdd-0.22} v(xdut.on)={0.71*vdd-0.22}
.nodeset v(xdut.xloop.tail)={0.71*vdd+0.09} v(xdut.nul)=0.3
.nodeset v(xdut.xloop.xcore.xota.x1)=0.45 v(xdut.xloop.xcore.xota.x2)=0.45
.nodeset v(xdut.xloop.xcore.xota.d1)={0.71*vdd-0.07} v(xdut.xloop.xcore.xota.d2)={0.71*vdd-0.07}
.nodeset v(xdut.xloop.xcore.cmc)=0.3

