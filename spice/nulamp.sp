* ==============================================================================
* nulamp.sp   Null amplifier for the OTA input current
* ==============================================================================

.subckt nulamp tail vt nul rst vbn vdd vss

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* nMOS, since tail and vt sit 0.2 V to 0.3 V below vdd. One vbn unit.
XMt     sa    vbn   vss   vss   sg13_lv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa     pa    tail  sa    vss   sg13_lv_nmos w=4u  l=2u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u
XMb     pb    vt    sa    vss   sg13_lv_nmos w=4u  l=2u ng=2 as=1.36p ad=0.76p ps=8.68u pd=4.38u

* ------------------------------------------------------------------------------
* Current output
* ------------------------------------------------------------------------------
* The output carries the tail-side current less the vt-side current into the
* sink diode in the OTA. A tail above vt raises the sink current.
XPa     pa    pa    vdd   vdd   sg13_lv_pmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPao    nul   pa    vdd   vdd   sg13_lv_pmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPb     pb    pb    vdd   vdd   sg13_lv_pmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPbo    nb    pb    vdd   vdd   sg13_lv_pmos w=4u  l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNb     nb    nb    vss   vss   sg13_lv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNbo    nul   nb    vss   vss   sg13_lv_nmos w=2u  l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* In reset the OTA inputs are tied to its outputs and the loop is open, so
* the sink diode is pulled below its source and the loop starts from zero on
* release.
XMr     nul   rst   vss   vss   sg13_lv_nmos w=1u  l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
Cw_nul  nul   vss   10f
Cw_sa   sa    vss   3f

.ends nulamp
