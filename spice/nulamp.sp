* ==============================================================================
* nulamp.sp   Null amplifier for the OTA input current
* ==============================================================================

.subckt nulamp tail vt nul rst vbn vdd vss

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* nMOS, since tail and vt sit 0.2 V to 0.3 V below vdd. Each side has its own
* two-unit tail and XRd joins the sources, so the transconductance is near
* 1/XRd while the output can still reach 4 uA. That current must beat the
* pseudo-resistors when the outputs sit at vdd, or the loop holds a second
* state with the inputs high and the input pair starved.
XMta    sa    vbn   vss   vss   sg13_lv_nmos w=4u  l=2u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u
XMtb    sb    vbn   vss   vss   sg13_lv_nmos w=4u  l=2u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u
XRd     sa    sb    vss   rppd w=0.5u l=192u b=0
XMa     pa    tail  sa    vss   sg13_lv_nmos w=8u  l=2u ng=4 as=2.72p ad=2.28p ps=17.36u pd=13.14u
XMb     pb    vt    sb    vss   sg13_lv_nmos w=8u  l=2u ng=4 as=2.72p ad=2.28p ps=17.36u pd=13.14u

* ------------------------------------------------------------------------------
* Current output
* ------------------------------------------------------------------------------
* The output carries the tail-side current less the vt-side current into the
* sink diode in the OTA. A tail above vt raises the sink current.
XPa     pa    pa    vdd   vdd   sg13_lv_pmos w=8u  l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPao    nul   pa    vdd   vdd   sg13_lv_pmos w=8u  l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPb     pb    pb    vdd   vdd   sg13_lv_pmos w=8u  l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XPbo    nb    pb    vdd   vdd   sg13_lv_pmos w=8u  l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XNb     nb    nb    vss   vss   sg13_lv_nmos w=4u  l=2u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u
XNbo    nul   nb    vss   vss   sg13_lv_nmos w=4u  l=2u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* In reset the OTA inputs are clamped to vocm and the loop is open, so the
* sink diode is pulled below its source and the loop starts from zero on
* release.
XMr     nul   rst   vss   vss   sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
Cw_nul  nul   vss   10f
Cw_sa   sa    vss   3f
Cw_sb   sb    vss   3f

.ends nulamp
