Eggmar residual input offset, balanced bridge
* ==============================================================================
* offset.sp   Residual offset from mid-phase samples
* ==============================================================================

.param trelease=110u
.param tread=500u
.param tstop={tread + 500u + 30u}
.csparam tstop={tstop}
.csparam tread={tread}
.csparam tend={tread + 500u}
.include bench/harness.sp

* balanced sensor, normal mode
vsignal sig 0 0
rshort  st_short 0 1k
rinject st_inj 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.op) v(xdut.on)
tran 20n $&tstop 0 200n uic

* differential DC at the OTA outputs, which the output chopper turns into
* ripple on top of the signal
let ota_out = (v(xdut.op) - v(xdut.on)) * 1e3
meas tran ota_dc avg ota_out from=$&tread to=$&tend
echo "ota_dc_mv = $&ota_dc"
let out = v(outp) - v(outn)
wrdata offset.dat out

* read window, output volts to input microvolts through the gain of 100
echo "-signal out -from $&tread -to $&tend -name offset_uv -scale 1e4" > offset.read
.endc
.end
