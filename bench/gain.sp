Eggmar gain at fsig, read at mid-phase
* ==============================================================================
* gain.sp   Closed-loop gain from the bridge, 2 mV peak
* ==============================================================================

.param ain=2m
.param trelease=110u
.param tread=500u
.param tstop={tread + 1/fsig + 30u}
.csparam tstop={tstop}
.csparam tread={tread}
.csparam signal_frequency={fsig}
.csparam amplitude={ain}
.include bench/harness.sp

* sensor signal
* phase chosen so the sine crosses zero rising at tread
vsignal sig 0 sin(0 {ain} {fsig} 0 0 {-360*fsig*tread})

* normal mode
rshort  st_short 0 1k
rinject st_inj 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 20n $&tstop 0 200n uic
let out = v(outp) - v(outn)
wrdata gain.dat out
echo "-signal out -fsig $&signal_frequency -ain $&amplitude -from $&tread" > gain.read
.endc
.end
