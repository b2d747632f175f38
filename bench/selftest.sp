Eggmar self-test sequence with the sequencer in the loop
* ==============================================================================
* selftest.sp   One self-test sequence run by eggmar_seq
* ==============================================================================
* eggmar_seq runs in Icarus through d_cosim, clocked by the chopper clock.
* start rises at 1105 us and is taken at 1150 us, st_inj follows 8 cycles
* later (1550 us) and lasts 16 cycles. The read windows follow the measured
* st_inj edges: the step is read over the last 8 injection cycles against the
* 4 cycles of input short before injection.
*
* The self-test starts 1 ms after reset release. At release the OTA output
* steps by 100 times the input difference that reset left, and by the
* mismatch of the null sinks times the common-mode charge they remove. That
* step decays through the pseudo-resistors in about 0.3 ms, and its slope
* reads as a step of several millivolts in a sequence started earlier.

.param trelease=110u
.param tstop=2400u
.csparam tstop={tstop}
.include bench/harness.sp

* balanced sensor
vsignal sig 0 0

* start
vstart_src start_in 0 pwl(0 0 1105u 0 1105.05u {vdd})
rstart     start_in start 1k

* sequencer
* The bridges switch in 10 ps and 10 ns so st_inj settles well inside the
* non-overlap gap after the clock edge that moves it.
abridge_in  [clk rst_n start] [clk_d rst_n_d start_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
asequencer  [clk_d rst_n_d start_d] [st_short_d st_inj_d busy_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eggmar_seq.vvp"]
abridge_out [st_short_d st_inj_d busy_d done_d] [short_out inject_out busy done] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10n t_fall=10n input_load=1f
rshort short_out st_short 1k
rinject inject_out st_inj 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(st_short) v(st_inj) v(done)
tran 20n $&tstop 0 200n uic
meas tran inject_rise when v(st_inj)=0.5 rise=1
meas tran inject_fall when v(st_inj)=0.5 fall=1
let inject_us = inject_rise * 1e6
let inject_end_us = inject_fall * 1e6
echo "inject_start_us = $&inject_us"
echo "inject_end_us = $&inject_end_us"

* read windows on the 25 us edge grid
let start_edge = floor(inject_rise / 25u + 0.5) * 25u
let end_edge = floor(inject_fall / 25u + 0.5) * 25u
let base_from = start_edge - 200u
let inject_from = end_edge - 400u
let out = v(outp) - v(outn)
wrdata selftest.dat out v(st_short) v(st_inj)
echo "-signal out -from $&inject_from -to $&end_edge -base_from $&base_from -base_to $&start_edge -name selftest_mv -scale 1e3" > selftest.read
.endc
.end
