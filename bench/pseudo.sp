Eggmar pseudo-resistor over the feedback voltage range
* ==============================================================================
* pseudo.sp   Pseudo-resistance at its in-circuit bias, reset off
* ==============================================================================
* b sits at vocm and a is swept 0.2 V either side. The figure is the least
* V/I over |V| of 10 mV and more, and the slope at zero.

* The pseudo-resistor is part of the drawn core, so its schematic is read
* here. Capacitance-only extraction does not change a DC sweep.
.include spice/pseudo_res.sp

* supply and bias
vsupply vdd 0 {vdd}
xbias vbp vbn vocm vg vt wb vdd 0 bias

* well bias as the OTA draws it, one unit through an rppd below vt
xrb  vt wb 0 rppd w=0.5u l=376u b=0
xmbs wb vbn 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* resistor under test, reset clamp held off
xres a vocm vg rst rstb vocm vdd 0 pseudo_res
rrst  rst  0   1k
rrstb rstb vdd 1k
vdiff a vocm dc 0

.control
set num_threads=1
dc vdiff -0.2 0.2 0.005
let volts = v(a) - v(vocm)
let amps = -i(vdiff)
let count = length(volts)
let least = 1e30
let index = 0
while index < count
  if abs(volts[index]) > 0.0099
    let ratio = volts[index] / amps[index]
    if ratio < least
      let least = ratio
    end
  end
  let index = index + 1
end
let middle = floor(count / 2)
let slope = (volts[middle + 1] - volts[middle - 1]) / (amps[middle + 1] - amps[middle - 1])
if slope < least
  let least = slope
end
let r_min = least / 1e9
let r_zero = slope / 1e9
echo "r_zero_gohm = $&r_zero"
echo "r_min_gohm = $&r_min"
.endc
.end
