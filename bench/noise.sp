Eggmar input noise at 20 kHz, choppers held in phase 1
* ==============================================================================
* noise.sp   Input-referred noise estimate from .noise
* ==============================================================================
* ngspice has no periodic noise analysis, so the choppers are held in phase 1
* and the 20 kHz density is scaled by 1.11 for folding. The result is an
* estimate. The sensor's Hooge noise is left out (hooge=0) because it lies at
* base band in operation; the bridge resistors stay in as source impedance.

.include bench/held.sp
vreset reset_level 0 {vdd}

* sensor signal
vsignal sig 0 dc 0 ac 1

.control
set num_threads=1
.include bench/solve.ctl
noise v(outp,outn) vsignal lin 3 19k 21k
* the spectrum, made just before the integrated noise
setplot previous
let density = inoise_spectrum[1]
let estimate = 1.11 * density * 1e9
let raw = density * 1e9
echo "noise_held_nv = $&raw"
echo "noise_nv = $&estimate"
.endc
.end
