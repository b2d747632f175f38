Eggmar whole circuit from power-up, 1 kHz bead signal
* ==============================================================================
* function.sp   Power-up, reset release and amplification
* ==============================================================================
* The supply ramps in 10 us and rst_n is released 100 us after it. The bias
* must start by itself. Gain is read over one signal period at mid-phase and
* power is the supply current averaged over the same 20 chopper periods.

.param fsig=1000
.param ain=2m
.param trelease={tramp + 100u}
.param tread=600u
.param tstop={tread + 1/fsig + 30u}
.csparam tread={tread}
.csparam tend={tread + 1/fsig}
.csparam tstop={tstop}
.csparam supply={vdd}
.csparam signal_frequency={fsig}
.csparam amplitude={ain}
.include bench/harness.sp

* sensor, 1 kHz bead signal
vsignal sig 0 sin(0 {ain} {fsig} 0 0 {-360*fsig*tread})

* normal mode
rshort  st_short 0 1k
rinject st_inj 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) i(vsupply) v(xdut.xloop.xcore.xp) v(xdut.xloop.xcore.xn) v(xdut.xloop.vocm)
tran 20n $&tstop 0 200n uic

meas tran supply_current avg i(vsupply) from=$&tread to=$&tend
let power = -supply_current * supply * 1e6
echo "power_uw = $&power"

meas tran input_p find v(xdut.xloop.xcore.xp) at=$&tread
meas tran input_n find v(xdut.xloop.xcore.xn) at=$&tread
meas tran common find v(xdut.xloop.vocm) at=$&tread
let shift = (0.5 * (input_p + input_n) - common) * 1e3
echo "input_shift_mv = $&shift"

let out = v(outp) - v(outn)
wrdata function.dat out
echo "-signal out -fsig $&signal_frequency -ain $&amplitude -from $&tread" > function.read
.endc
.end
