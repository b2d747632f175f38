Eggmar whole circuit from power-up, 1 kHz bead signal
* ==============================================================================
* function.sp   Power-up, reset release and amplification
* ==============================================================================
* The supply ramps in 10 us and rst_n is released 100 us after it. The bias
* must start by itself. Gain is read over one signal period at mid-phase and
* power is the supply current averaged over the same 20 chopper periods.

.include spice/ccia.sp
.include bench/sensor/bridge.sp

.param fsig=1000
.param ain=2m
.param tramp=10u
.param trelease={tramp + 100u}
.param tread=600u
.param tstop={tread + 1/fsig + 30u}
.csparam tread={tread}
.csparam tend={tread + 1/fsig}
.csparam tstop={tstop}
.csparam supply={vdd}

* supply ramp and references
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vref_src vref_in 0 0.1
rref     vref_in vref 50

* sensor, 1 kHz bead signal
vsignal sig 0 sin(0 {ain} {fsig} 0 0 {-360*fsig*tread})
xsensor inp inn sig bridge

* clock from 50 us, reset, mode
vclk_src clk_in 0 pulse(0 {vdd} 50u 50n 50n 24.95u 50u)
rclk     clk_in clk 1k
vrst_src rst_in 0 pwl(0 0 {trelease} 0 {trelease + 50n} {vdd})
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
save v(outp) v(outn) i(vsupply) v(xdut.xp) v(xdut.xn) v(xdut.vocm)
tran 20n $&tstop 0 200n uic

meas tran supply_current avg i(vsupply) from=$&tread to=$&tend
let power = -supply_current * supply * 1e6
echo "power_uw = $&power"

meas tran input_p find v(xdut.xp) at=$&tread
meas tran input_n find v(xdut.xn) at=$&tread
meas tran common find v(xdut.vocm) at=$&tread
let shift = (0.5 * (input_p + input_n) - common) * 1e3
echo "input_shift_mv = $&shift"

let out = v(outp) - v(outn)
wrdata function.dat out
.endc
.end
