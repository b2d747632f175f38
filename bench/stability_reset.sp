Eggmar common-mode loop stability in reset
* ==============================================================================
* stability_reset.sp   Common-mode loop gain with rst_n low
* ==============================================================================
* In reset both OTA inputs are clamped to vocm and the OTA shorts its
* outputs, so only the common-mode loop is left to judge.

.include bench/held.sp
vsignal sig 0 0
vreset reset_level 0 0

.control
set num_threads=1
.include bench/solve.ctl

* voltage run
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
ac dec 20 1k 1g
set voltage_run = $curplot
let tv_cm = -(v(drive_p) + v(drive_n)) / (v(op) + v(on))

* current run
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
ac dec 20 1k 1g
let load_cm = -(i(vprobe_p) + i(vprobe_n)) / 2
let ti_cm = (0.5 - load_cm) / load_cm

* phase margin
set voltage_ratio = ".tv_cm"
let loop_cm = ($voltage_run$voltage_ratio * ti_cm - 1) / ($voltage_run$voltage_ratio + ti_cm + 2)
let gain_cm = db(loop_cm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac cross_cm when gain_cm=0 fall=1
meas ac lag_cm find phase_cm at=cross_cm
let reset_pm = 180 + lag_cm
echo "reset_cm_pm_deg = $&reset_pm"
.endc
.end
