Eggmar operating point and headroom, choppers held in phase 1
* ==============================================================================
* headroom.sp   Settled input common mode and saturation margins
* ==============================================================================
* The operating point is the state that the loop settles to long after reset
* (tens of milliseconds at fast_hot), which a transient bench does not reach.
* Each margin is the drain-source voltage less the saturation voltage, both
* as the model reports them, for the devices of the OTA signal path.

.include bench/held.sp
vreset reset_level 0 {vdd}

* balanced sensor
vsignal sig 0 0

.control
set num_threads=1
op

let shift = (0.5 * (v(xdut.xcore.xp) + v(xdut.xcore.xn)) - v(xdut.vocm)) * 1e3
echo "op_shift_mv = $&shift"

* The device name is spliced in two parts, because ngspice reads a dot after
* a variable as part of its name.
let least = 1
set drain = ".nsg13_lv_pmos[vds]"
set saturation = ".nsg13_lv_pmos[vdss]"
foreach device xmtail xm1 xm2 xmc1 xmc2 xm8 xm9
  set drain_vector = "@n.xdut.xcore.xota.$device$drain"
  set saturation_vector = "@n.xdut.xcore.xota.$device$saturation"
  let margin = abs($drain_vector) - abs($saturation_vector)
  if margin < least
    let least = margin
  end
end
set drain = ".nsg13_lv_nmos[vds]"
set saturation = ".nsg13_lv_nmos[vdss]"
foreach device xm3a xm4a xmc3 xmc4 xm6 xm7
  set drain_vector = "@n.xdut.xcore.xota.$device$drain"
  set saturation_vector = "@n.xdut.xcore.xota.$device$saturation"
  let margin = abs($drain_vector) - abs($saturation_vector)
  if margin < least
    let least = margin
  end
end
let least_mv = least * 1e3
echo "least_margin_mv = $&least_mv"
.endc
.end
