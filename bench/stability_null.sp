Eggmar null loop stability, choppers held in phase 1
* ==============================================================================
* stability_null.sp   Loop gain of the input current null
* ==============================================================================
* The loop is opened between the null amplifier output and the sink diode in
* the core, and combined from the voltage and current runs as
* T = (Tv Ti - 1)/(Tv + Ti + 2).

.include bench/held.sp
vsignal sig 0 0
vreset reset_level 0 {vdd}

.control
set num_threads=1
.include bench/solve.ctl

* voltage run
alter @vprobe_null[acmag] = 1
ac dec 20 0.1 100meg
set voltage_run = $curplot
let tv = -v(nul_drive) / v(nul)

* current run
alter @vprobe_null[acmag] = 0
alter @iprobe_null[acmag] = 1
ac dec 20 0.1 100meg
let load = -i(vprobe_null)
let ti = (1 - load) / load

* phase margin and low-frequency gain
set voltage_ratio = ".tv"
let loop = ($voltage_run$voltage_ratio * ti - 1) / ($voltage_run$voltage_ratio + ti + 2)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac cross_null when gain=0 fall=1
meas ac lag_null find phase at=cross_null
meas ac gain_low find gain at=1
let null_pm = 180 + lag_null
echo "null_crossover_hz = $&cross_null"
echo "null_gain_1hz_db = $&gain_low"
echo "null_pm_deg = $&null_pm"
.endc
.end
