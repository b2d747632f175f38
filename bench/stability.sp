Eggmar loop stability, choppers held in phase 1
* ==============================================================================
* stability.sp   Differential and common-mode loop gain
* ==============================================================================
* The two loops are excited in turn, differential and common mode, and each
* loop gain is combined from the voltage and current runs as
* T = (Tv Ti - 1)/(Tv + Ti + 2).

.include bench/held.sp
vsignal sig 0 0
vreset reset_level 0 {vdd}

.control
set num_threads=1
.include bench/solve.ctl

* differential voltage run
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 20 1 1g
set differential_voltage = $curplot
let tv_dm = -(v(drive_p) - v(drive_n)) / (v(op) - v(on))
let ota_dm = -(v(drive_p) - v(drive_n)) / (v(xdut.xcore.xp) - v(xdut.xcore.xn))
let beta_dm = (v(xdut.xcore.xp) - v(xdut.xcore.xn)) / (v(op) - v(on))

* differential current run
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 180
ac dec 20 1 1g
set differential_current = $curplot
let load_dm = -(i(vprobe_p) - i(vprobe_n)) / 2
let ti_dm = (0.5 - load_dm) / load_dm

* common-mode voltage run
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 0
ac dec 20 1 1g
set common_voltage = $curplot
let tv_cm = -(v(drive_p) + v(drive_n)) / (v(op) + v(on))

* common-mode current run
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 0
ac dec 20 1 1g
set common_current = $curplot
let load_cm = -(i(vprobe_p) + i(vprobe_n)) / 2
let ti_cm = (0.5 - load_cm) / load_cm

* open-loop gain near DC and feedback factor at the chopper frequency
set ota_ratio = ".ota_dm"
set beta_ratio = ".beta_dm"
let ota_db = db($differential_voltage$ota_ratio)
let beta_db = db($differential_voltage$beta_ratio)
meas ac gain_10hz find ota_db at=10
meas ac beta_20k_db find beta_db at=20k
let beta_inverse = 10^(-beta_20k_db / 20)
echo "a0_db = $&gain_10hz"
echo "beta_inverse = $&beta_inverse"

* phase margins
* Each run left its ratio in its own plot. The names are spliced, because
* ngspice reads a dot after a variable as part of its name.
set voltage_dm = ".tv_dm"
set current_dm = ".ti_dm"
set voltage_cm = ".tv_cm"
let loop_dm = ($differential_voltage$voltage_dm * $differential_current$current_dm - 1) / ($differential_voltage$voltage_dm + $differential_current$current_dm + 2)
let loop_cm = ($common_voltage$voltage_cm * ti_cm - 1) / ($common_voltage$voltage_cm + ti_cm + 2)
let gain_dm = db(loop_dm)
let gain_cm = db(loop_cm)
let phase_dm = 180 / pi * cph(loop_dm)
let phase_cm = 180 / pi * cph(loop_cm)
meas ac cross_dm when gain_dm=0 fall=1
meas ac cross_cm when gain_cm=0 fall=1
meas ac lag_dm find phase_dm at=cross_dm
meas ac lag_cm find phase_cm at=cross_cm
let pm = 180 + lag_dm
let cm_pm = 180 + lag_cm
let cross_dm_khz = cross_dm / 1e3
let cross_cm_khz = cross_cm / 1e3
echo "crossover_khz = $&cross_dm_khz"
echo "cm_crossover_khz = $&cross_cm_khz"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
.endc
.end
