Eggmar whole circuit from power-up, 1 kHz bead signal
* ==============================================================================
* function.sp   Power-up, reset release and amplification
* ==============================================================================
* The supply ramps in tramp (10 us unless a row sets it) and rst_n is
* released 100 us after it. The bias must start by itself. Gain is read over
* one signal period at mid-phase, from about 490 us after release, and power
* is the supply current averaged over the same 20 chopper periods. The input
* common mode is printed 0.1 ms, 0.49 ms and 1.3 ms after release.
* With latched=1 the run starts instead from an operating point solved with
* the OTA inputs and outputs held at vdd, the second state of the loop.

.param fsig=1000
.param ain=2m
.param trelease={tramp + 100u}
* read from the first chopper edge 490 us or more after release, rounded
* down to the edge when it lies within 0.25 us below it
.param tread={25u*floor((trelease + 490u)/25u + 0.99)}
.param tstop={tread + 1/fsig + 30u}
.csparam tread={tread}
.csparam early={trelease + 100u}
.csparam late={trelease + 1.3m}
.csparam tend={tread + 1/fsig}
.csparam tstop={tstop}
.csparam supply={vdd}
.csparam latched_start={latched}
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
if latched_start > 0
  tran 20n $&tstop 0 200n
else
  tran 20n $&tstop 0 200n uic
end

meas tran supply_current avg i(vsupply) from=$&tread to=$&tend
let power = -supply_current * supply * 1e6
echo "power_uw = $&power"

* input common mode against vocm after release
let shift_wave = (0.5 * (v(xdut.xloop.xcore.xp) + v(xdut.xloop.xcore.xn)) - v(xdut.xloop.vocm)) * 1e3
meas tran shift_read find shift_wave at=$&tread
meas tran shift_early find shift_wave at=$&early
meas tran shift_late find shift_wave at=$&late
echo "input_shift_mv = $&shift_read"
echo "shift_0p1ms_mv = $&shift_early"
echo "shift_1p3ms_mv = $&shift_late"

let out = v(outp) - v(outn)
wrdata function.dat out
echo "-signal out -fsig $&signal_frequency -ain $&amplitude -from $&tread" > function.read
.endc
.end
