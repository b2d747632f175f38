Eggmar input common mode over 20 ms after reset release
* ==============================================================================
* release.sp   Input shift 0.1 ms, 1.3 ms and 20 ms after release
* ==============================================================================
* The null loop starts from zero sinks at release. This long run shows that
* the input common mode stays where the operating point puts it, and is kept
* outside CI (``make release``).

.param trelease=110u
.param tstop={trelease + 20.05m}
.csparam tstop={tstop}
.csparam early={trelease + 100u}
.csparam middle={trelease + 1.3m}
.csparam late={trelease + 20m}
.include bench/harness.sp

* balanced sensor, normal mode
vsignal sig 0 0
rshort  st_short 0 1k
rinject st_inj 0 1k

.control
set num_threads=1
save v(xdut.xloop.xcore.xp) v(xdut.xloop.xcore.xn) v(xdut.xloop.vocm)
tran 20n $&tstop 0 200n uic
let shift_wave = (0.5 * (v(xdut.xloop.xcore.xp) + v(xdut.xloop.xcore.xn)) - v(xdut.xloop.vocm)) * 1e3
meas tran shift_early find shift_wave at=$&early
meas tran shift_middle find shift_wave at=$&middle
meas tran shift_late find shift_wave at=$&late
echo "release_0p1ms_mv = $&shift_early"
echo "release_1p3ms_mv = $&shift_middle"
echo "release_20ms_mv = $&shift_late"
.endc
.end
