Eggmar operating point and headroom, choppers held in phase 1
* ==============================================================================
* headroom.sp   Settled input common mode and saturation margins
* ==============================================================================
* The operating point is the state that the loop settles to long after reset,
* which a transient bench does not reach. Each margin is the drain-source
* voltage less the saturation voltage, both as the model reports them, for
* the devices of the OTA signal path. scripts/headroom.tcl runs this deck,
* because the extracted core renumbers its devices, and fills in the probes
* of every finger at the marker below.

.include bench/held.sp
vreset reset_level 0 {vdd}
vsignal sig 0 0

.control
pre_osdi build/osdi/spinvalve.osdi
set num_threads=1
.include bench/solve.ctl

let shift = (0.5 * (v(xdut.xcore.xp) + v(xdut.xcore.xn)) - v(xdut.vocm)) * 1e3
echo "op_shift_mv = $&shift"

* device probes
.endc
.end
