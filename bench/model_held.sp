Eggmar model parameters from the held loop
* ==============================================================================
* model_held.sp   Gain, pole, feedback factor, noise and static error
* ==============================================================================
* scripts/model.tcl runs this deck with the sign-off netlist. The static error
* is swept with the loop closed at DC through the pseudo-resistors, and the
* OTA input difference that holds each output level is read.

.include bench/held.sp
vreset reset_level 0 {vdd}
vsignal sig 0 dc 0 ac 1

.control
pre_osdi build/osdi/spinvalve.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
* loop vectors, made before the first analysis so that they outlive its plot
let level = 0
let half = 0
let opposite = 0
let holding = 0
.include bench/solve.ctl

* OTA output offset
let ota_offset = v(drive_p) - v(drive_n)
echo "ota_offset_v = $&ota_offset"

* closed-loop gain, feedback corner and pole
* The pseudo-resistors put a corner near 1 kHz, so base band is read as the
* chopped signal sees it, in the middle of the band, and the mid-band gain is
* the 20 kHz gain with both corners divided out.
ac dec 40 100 100meg
let magnitude = mag(v(outp) - v(outn))
let phase = 180 / pi * cph(v(outp) - v(outn))
let from_edge = magnitude / vecmax(magnitude) - 1 / sqrt(2)
meas ac corner when from_edge=0 rise=1
meas ac pole when from_edge=0 fall=last
meas ac gain_20k find magnitude at=20k
meas ac phase_20k find phase at=20k
let middle = gain_20k * sqrt(1 + (corner / 20k)^2) * sqrt(1 + (20k / pole)^2)
echo "closed_gain = $&middle"
echo "closed_phase = $&phase_20k"
echo "corner_hz = $&corner"
echo "pole_hz = $&pole"
wrdata model_ac.dat magnitude phase

* feedback factor at the chopper frequency
alter @vsignal[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac lin 1 20k 20k
let beta = mag((v(xdut.xcore.xp) - v(xdut.xcore.xn)) / (v(op) - v(on)))
echo "beta = $&beta"
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @vsignal[acmag] = 1

* input noise
noise v(outp,outn) vsignal lin 3 19k 21k
setplot previous
let density = inoise_spectrum[1]
echo "noise_density = $&density"
noise v(outp,outn) vsignal dec 10 10 1meg
setplot previous
wrdata model_noise.dat inoise_spectrum

* static error over the output range
* A differential DC level in series with the feedback path sets op - drive,
* so the OTA output goes to minus the level. The loop can latch, so each
* level is solved again with the gmin of each attempt until the output
* holds, as in solve.ctl. A DC sweep from one level to the next jumped to
* the latched state. A failed attempt prints ngspice errors, which the
* script accepts between the sweep's two markers. A retry resets the
* circuit (gmin.ctl), so the level is set again on every attempt.
set levels = ( -0.2 -0.16 -0.12 -0.08 -0.04 0 0.04 0.08 0.12 0.16 0.2 )
echo sweep levels $levels
echo "sweep begin"
foreach value $levels
  let level = $value
  let half = level / 2
  let opposite = -half
  let attempt = 0
  let holding = 0
  while holding = 0
    let attempt = attempt + 1
.include bench/gmin.ctl
    alter vprobe_p dc = $&half
    alter vprobe_n dc = $&opposite
    if attempt > attempt_limit
      echo "Error: the loop does not hold the level $value"
      break
    end
    op
    let output = v(drive_p) - v(drive_n)
    let error = v(xdut.xcore.xp) - v(xdut.xcore.xn)
    if abs(output + level) < 0.01 + 0.1 * abs(level)
      let holding = 1
    end
  end
  echo "transfer $value $&output $&error"
  echo "transfer_attempts $value $&attempt"
end
echo "sweep end"
.endc
.end
