Eggmar operating point of the held benches, OTA levels against the supply
* ==============================================================================
* held_op.sp   Latch probe for the benches built on held.sp
* ==============================================================================
* The same circuit and operating point as headroom, stability, stability_null
* and noise, reset released. The closed loop also holds with the OTA outputs
* at vdd and the inputs high, which these levels show.

.include bench/held.sp
vsignal sig 0 0
vreset reset_level 0 {vdd}

.control
set num_threads=1
.include bench/solve.ctl

let output = 0.5 * (v(op) + v(on))
let input = 0.5 * (v(xdut.xcore.xp) + v(xdut.xcore.xn))
let output_gap = (v(vdd) - output) * 1e3
let input_gap = (v(vdd) - input) * 1e3
echo "output_below_vdd_mv = $&output_gap"
echo "input_below_vdd_mv = $&input_gap"
.endc
.end
