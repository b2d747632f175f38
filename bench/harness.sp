* ==============================================================================
* harness.sp   Supply, clock, reset, sensor and loads for ccia
* ==============================================================================
* The including deck drives sig, st_short and st_inj and sets trelease.
* Every run starts from zero supply with uic, because the operating point of
* the closed loop has a second solution with the inputs near vdd. A deck
* that sets latched=1 starts from that solution instead, with the supply up
* and the OTA inputs and outputs held at vdd while the operating point is
* solved.

.include spice/ccia.sp
.include bench/sensor/bridge.sp

.param tramp=10u
.param latched=0

* supply ramp and references
vsupply  vdd 0 pwl(0 {latched*vdd} {tramp} {vdd})
vref_src vref_in 0 0.1
* The reference is decoupled as on a board. A bare 50 Ohm source into a few
* femtofarads of pin made a picosecond node that stalled the time step.
rref     vref_in vref 1k
cref     vref 0 10p

* sensor
xsensor inp inn sig bridge

* clock from 50 us on the 25 us edge grid, reset
vclk_src clk_in 0 pulse(0 {vdd} 50u 50n 50n 24.95u 50u)
rclk     clk_in clk 1k
vrst_src rst_in 0 pwl(0 0 {trelease} 0 {trelease + 50n} {vdd})
rrst     rst_in rst_n 1k

* amplifier and converter load
xdut vdd 0 inp inn outp outn clk rst_n vref st_short st_inj ccia
cload_p outp 0 2p
cload_n outn 0 2p

* latched start
.ic v(xdut.xloop.xcore.xp)={latched*vdd} v(xdut.xloop.xcore.xn)={latched*vdd}
.ic v(xdut.op)={latched*vdd} v(xdut.on)={latched*vdd}

* solver
* Mismatch samples and some corners stalled the time step at a chopper edge
* (reported at vref or the bridge top). A 1 TOhm shunt on every node and a
* tighter current and charge tolerance cured it. The shunt draws at most
* 1.3 pA, below the leakage currents that these benches resolve.
.options method=gear reltol=1e-4 rshunt=1e12 abstol=1e-13 chgtol=1e-16
