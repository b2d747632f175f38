Eggmar operating point of the stability bench, OTA levels against the supply
* ==============================================================================
* loop_op.sp   Latch probe for stability
* ==============================================================================
* The same circuit and operating point as the stability bench, reset
* released. The closed loop also holds with the OTA outputs at vdd and the
* inputs high, which these levels show.

.include bench/loop_probe.sp
vreset reset_level 0 {vdd}

.control
set num_threads=1
op

let output = 0.5 * (v(op) + v(on))
let input = 0.5 * (v(xdut.xcore.xp) + v(xdut.xcore.xn))
let output_gap = (v(vdd) - output) * 1e3
let input_gap = (v(vdd) - input) * 1e3
echo "output_below_vdd_mv = $&output_gap"
echo "input_below_vdd_mv = $&input_gap"
.endc
.end
