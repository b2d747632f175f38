* ==============================================================================
* held.sp   ccia_loop at its operating point, choppers held in phase 1
* ==============================================================================
* Each loop passes through a probe (series voltage, shunt current) at the OTA
* outputs and at the null amplifier output. With no AC on them the circuit is
* ccia. The including deck drives sig and reset_level.

.include spice/ccia.sp
.include bench/sensor/bridge.sp

* supply and references
vsupply vdd 0 {vdd}
vref_src vref_in 0 0.1
rref     vref_in vref 1k
cref     vref 0 10p

* sensor, Hooge noise left out
xsensor inp inn sig bridge hooge=0

* clock held high, reset from the including deck
rclk     clk vdd 1k
rrst     rst_n reset_level 1k
rshort   st_short 0 1k
rinject  st_inj 0 1k

* amplifier and converter load
xdut vdd 0 inp inn outp outn clk rst_n vref st_short st_inj drive_p drive_n op on
+ nul_drive nul ccia_loop
cload_p outp 0 2p
cload_n outn 0 2p

* probes
vprobe_p op drive_p dc 0 ac 0
vprobe_n on drive_n dc 0 ac 0
iprobe_p 0 drive_p dc 0 ac 0
iprobe_n 0 drive_n dc 0 ac 0
vprobe_null nul nul_drive dc 0 ac 0
iprobe_null 0 nul_drive dc 0 ac 0

* clock generator state for phase 1
* The phase latch has two stable states, so the operating point is steered to
* the one that a high clock holds.
.nodeset v(xdut.xclk.ph1)={vdd} v(xdut.xclk.ph2)=0
.nodeset v(xdut.xclk.ramp1a)=0 v(xdut.xclk.ramp1b)=0 v(xdut.xclk.late1)={vdd}
.nodeset v(xdut.xclk.ramp2a)={vdd} v(xdut.xclk.ramp2b)={vdd} v(xdut.xclk.late2)=0

* loop state
* The closed loop also holds with the outputs at vdd and the inputs high, so
* the solver is steered to where reset leaves the circuit. The inputs are
* gigaohm nodes, and the default gmin of 1 pS to ground led gmin stepping to
* the latched state at slow_cold.
.option gmin=1e-14
.nodeset v(xdut.xcore.xp)={0.71*vdd-0.22} v(xdut.xcore.xn)={0.71*vdd-0.22}
.nodeset v(op)={0.71*vdd-0.22} v(on)={0.71*vdd-0.22} v(xdut.tail)={0.71*vdd+0.09}
