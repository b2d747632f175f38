Eggmar input noise at 20 kHz by device group, choppers held in phase 1
* ==============================================================================
* noise_devices.sp   Input noise split by device group, schematic
* ==============================================================================
* The noise bench with a per-device summary over 19 kHz to 21 kHz, which
* scripts/noise_groups.tcl splits by group. The extracted core renumbers its
* devices, so this deck runs on the schematic (signoff sim --schematic). The
* result is an estimate from .noise, like the noise row.

.include bench/held.sp
vreset reset_level 0 {vdd}

* sensor signal
vsignal sig 0 dc 0 ac 1

.control
set num_threads=1
.include bench/solve.ctl
noise v(outp,outn) vsignal lin 3 19k 21k 1
set filetype=ascii
write noise_summary.txt all

* the spectrum, made just before the integrated noise
setplot previous
let raw = inoise_spectrum[1] * 1e9
echo "noise_held_nv = $&raw"
echo "noise_held_nv = $&raw" > noise_density.txt
.endc
.end
