Eggmar bias start-up after fast and slow supply ramps
* ==============================================================================
* startup.sp   Bias start-up, 1 us and 1 ms supply ramps
* ==============================================================================
* Two bias blocks start from zero, one on each ramp. Each reference current
* is read through a copy of the pMOS diode on vbp (2 uA nominal), which carries
* the reference branch current. settle_us runs from full supply to the last
* time the current lies outside 2% of its final value. The replica well is tied
* to its source, since only the reference current is judged here.

.param tfast=1u
.param tslow=1m
.param tstop=1.3m
.csparam tfast={tfast}
.csparam tslow={tslow}
.csparam tstop={tstop}

* fast ramp
vfast vdd_fast 0 pwl(0 0 {tfast} {vdd})
xbias_fast vbp_fast vbn_fast vocm_fast vg_fast vt_fast vt_fast vdd_fast 0 bias
xmirror_fast sense_fast vbp_fast vdd_fast vdd_fast sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vsense_fast sense_fast 0 0

* slow ramp
vslow vdd_slow 0 pwl(0 0 {tslow} {vdd})
xbias_slow vbp_slow vbn_slow vocm_slow vg_slow vt_slow vt_slow vdd_slow 0 bias
xmirror_slow sense_slow vbp_slow vdd_slow vdd_slow sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
vsense_slow sense_slow 0 0

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vsense_fast) i(vsense_slow)
tran 10n $&tstop 0 1u uic

foreach ramp fast slow
  let current = i(vsense_$ramp)
  let full = t$ramp
  let count = length(current)
  let final = current[count - 1]
  let index = count - 1
  while index > 0
    if abs(current[index] - final) > 0.02 * abs(final)
      break
    end
    let index = index - 1
  end
  let settle = (time[index] - full) * 1e6
  if settle < 0
    let settle = 0
  end
  let microamps = final * 1e6
  echo "ibias_ua = $&microamps"
  echo "settle_us = $&settle"
end
.endc
.end
