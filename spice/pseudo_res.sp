* ==============================================================================
* pseudo_res.sp   Follower-biased pMOS pseudo-resistor with reset
* ==============================================================================

.subckt pseudo_res a b vg rst rstb vcm vdd vss

* ------------------------------------------------------------------------------
* Back-to-back pair
* ------------------------------------------------------------------------------
xma  a     drive common common sg13_lv_pmos w=0.6u  l=4u   as=0.204p ad=0.204p ps=1.88u pd=1.88u $ about 1 GOhm per half
xmb  b     drive common common sg13_lv_pmos w=0.6u  l=4u   as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xma

* ------------------------------------------------------------------------------
* Gate follower
* ------------------------------------------------------------------------------
* The follower holds drive one gate-source drop below common, so the pair's
* source-gate voltage does not grow with the signal. Its drain is dropped by
* xmd, since gate-drain tunnelling in xmf is drawn from common.
xmf  follow common drive vss sg13_lv_nmos w=2u    l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ same as replica
xmd  follow follow vdd   vdd sg13_lv_pmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ about 0.5 V drop
xms  drive  vg     vss   vss sg13_lv_nmos w=0.15u l=40u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as replica

* ------------------------------------------------------------------------------
* Reset clamp
* ------------------------------------------------------------------------------
* In reset a is held at vcm, not at an output. Tied to an output, the input
* closed a positive common-mode loop that a slow supply ramp could latch
* with the inputs and outputs at vdd. The pMOS pulls a down from vdd, where
* the nMOS has little gate drive left.
xsw  a     rst   vcm    vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls a up from vss
xswp a     rstb  vcm    vdd    sg13_lv_pmos w=0.15u l=0.72u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ narrow, its gate overlap leaks into a

.ends pseudo_res
