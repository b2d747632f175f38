Eggmar gain at fsig, read at mid-phase
* ==============================================================================
* gain.sp   Closed-loop gain from the bridge, 2 mV peak
* ==============================================================================

.include spice/ccia.sp
.include bench/sensor/bridge.sp

.param ain=2m
.param tread=500u
.param tstop={tread + 1/fsig + 30u}
.csparam tstop={tstop}

* supply and references
vsupply vdd 0 {vdd}
vref_src vref_in 0 0.1
rref     vref_in vref 50

* sensor
* phase chosen so the sine crosses zero rising at tread
vsignal sig 0 sin(0 {ain} {fsig} 0 0 {-360*fsig*tread})
xsensor inp inn sig bridge

* clock, reset, mode
vclk_src clk_in 0 pulse(0 {vdd} 0 50n 50n 24.95u 50u)
rclk     clk_in clk 1k
vrst_src rst_in 0 pwl(0 0 60u 0 60.05u {vdd})
rrst     rst_in rst_n 1k
rshort   st_short 0 1k
rinject  st_inj 0 1k

* amplifier and converter load
xdut vdd 0 inp inn outp outn clk rst_n vref st_short st_inj ccia
cload_p outp 0 2p
cload_n outn 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 20n $&tstop 0 200n
let out = v(outp) - v(outn)
wrdata gain.dat out
.endc
.end
