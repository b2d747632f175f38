* ==============================================================================
* ota.sp   Two-stage Miller OTA, chopped CCIA core
* ==============================================================================

.subckt ota inp inn outp outn cmc vbp vbn rst vdd vss

* vbn is not used inside. The port stays so that the interface is unchanged.

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* tail, 40 units of the 1 uA reference
XMtail  tail  vbp   vdd   vdd   sg13_lv_pmos w=160u l=2u ng=40 as=31.6p  ad=30.4p  ps=183.8u pd=175.2u

* input pair, 700 um2 each for 1/f, weak inversion at 20 uA
* Fingers stay at 8.75 um because the model loses current per width above
* about 17 um per finger, which would break the replica density below.
XM1     d1    inp   tail  tail  sg13_lv_pmos w=700u l=1u ng=80 as=135.6p ad=133p   ps=748.5u pd=730.4u
XM2     d2    inn   tail  tail  sg13_lv_pmos w=700u l=1u ng=80 as=135.6p ad=133p   ps=748.5u pd=730.4u

* input cascodes, gate at vss
* The source-gate voltage holds d1 and d2 about 0.2 V above x1 and x2, so
* the input gate-drain overlap sees no first-stage gain. Keep the width. A
* wider cascode drives the input devices deeper into saturation, and the
* common-mode loop in reset then loses about 10 degrees through the tail.
XMc1    x1    vss   d1    vdd   sg13_lv_pmos w=28u  l=1u ng=4  as=7.42p  ad=5.32p  ps=44.12u pd=29.52u
XMc2    x2    vss   d2    vdd   sg13_lv_pmos w=28u  l=1u ng=4  as=7.42p  ad=5.32p  ps=44.12u pd=29.52u

* load cascodes, weak inversion for low saturation voltage
XMc3    x1    ncas  y1    vss   sg13_lv_nmos w=100u l=1u ng=20 as=20.5p  ad=19p    ps=118.2u pd=107.6u
XMc4    x2    ncas  y2    vss   sg13_lv_nmos w=100u l=1u ng=20 as=20.5p  ad=19p    ps=118.2u pd=107.6u

* loads, 36 half units at nb and 2 units under cmc
* W/L = 1 per uA keeps the saturation voltage near 0.13 V. The nb loads are
* long for 1/f. The cmc units stay small to keep the cmfb pole high.
* The 18 uA share leaves the cmc units their nominal 2 uA. With 17.5 uA the
* outputs sat 25 mV below vocm, reset then left the inputs there, and the
* input pair ran out of saturation at fast_hot while the inputs recovered.
XM3a    y1    nb    vss   vss   sg13_lv_nmos w=144u l=8u ng=36 as=28.56p ad=27.36p ps=166.28u pd=157.68u
XM4a    y2    nb    vss   vss   sg13_lv_nmos w=144u l=8u ng=36 as=28.56p ad=27.36p ps=166.28u pd=157.68u
XM3b    y1    cmc   vss   vss   sg13_lv_nmos w=2.4u l=1.2u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
XM4b    y2    cmc   vss   vss   sg13_lv_nmos w=2.4u l=1.2u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u

* load bias, one 1 uA unit into two half units
* The diode is cascoded like the loads, so its drain sits at the load drain
* voltage and the 18 uA share holds at every corner.
XMbt    nb    vbp   vdd   vdd   sg13_lv_pmos w=4u   l=2u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMcn    nb    ncas  ynb   vss   sg13_lv_nmos w=5u   l=1u ng=1  as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMnb    ynb   nb    vss   vss   sg13_lv_nmos w=8u   l=8u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u

* cascode bias, 0.5 uA
* Mcr has the load-cascode density, so y1 and y2 follow the gate-source
* voltage of the wide diode Mlr. That voltage falls with the nMOS threshold,
* as the driver gate voltage at x1 does.
XMbc    ncas  vbp   vdd   vdd   sg13_lv_pmos w=2u   l=2u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMcr    ncas  ncas  yr    vss   sg13_lv_nmos w=2.5u l=1u ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMlr    yr    yr    vss   vss   sg13_lv_nmos w=8u   l=8u ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Gate-leakage cancellation
* ------------------------------------------------------------------------------
* The replica is 1/20 of one input device at the same current density. A small
* servo holds its gate rg at the input common mode, so its gate current
* matches the input devices at every corner. That current is mirrored by
* pMOS sinks whose sources sit on inp and inn. The sinks see the same
* source-gate and source-drain voltages as the reference Mgd, so the ratio
* holds in deep subthreshold. The sink ratio of 41:2 also covers the servo
* input devices (17.5 um each) that hang on inp and inn.

* servo tail, 2 units
XMst    cs    vbp   vdd   vdd   sg13_lv_pmos w=8u   l=2u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u

* replica and input-side pair, main finger width and density
XMrep   s0    rg    cs    cs    sg13_lv_pmos w=35u  l=1u ng=4  as=9.275p ad=6.65p  ps=54.62u pd=36.52u
XMrfp   dr    inp   cs    cs    sg13_lv_pmos w=17.5u l=1u ng=2 as=5.95p  ad=3.325p ps=36.36u pd=18.26u
XMrfn   dr    inn   cs    cs    sg13_lv_pmos w=17.5u l=1u ng=2 as=5.95p  ad=3.325p ps=36.36u pd=18.26u

* servo mirror, long for low output conductance
XMdr    dr    dr    vss   vss   sg13_lv_nmos w=16u  l=24u ng=1 as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
XMs     s0    dr    vss   vss   sg13_lv_nmos w=16u  l=24u ng=1 as=5.44p  ad=5.44p  ps=32.68u pd=32.68u

* sink reference and sinks, wells at vdd to lift the gate into servo range
XMgd    vss   s0    rg    vdd   sg13_lv_pmos w=8u   l=1u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMsp    vss   s0    inp   vdd   sg13_lv_pmos w=164u l=1u ng=41 as=31.76p ad=31.76p ps=183.9u pd=183.9u
XMsn    vss   s0    inn   vdd   sg13_lv_pmos w=164u l=1u ng=41 as=31.76p ad=31.76p ps=183.9u pd=183.9u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* drivers, 1 uA per 1u/4u unit
XM6     outp  x1    vss   vss   sg13_lv_nmos w=8u   l=4u ng=8  as=1.82p  ad=1.52p  ps=13.64u pd=11.04u
XM7     outn  x2    vss   vss   sg13_lv_nmos w=8u   l=4u ng=8  as=1.82p  ad=1.52p  ps=13.64u pd=11.04u

* loads, 8 units
XM8     outp  vbp   vdd   vdd   sg13_lv_pmos w=32u  l=2u ng=8  as=7.28p  ad=6.08p  ps=43.64u pd=35.04u
XM9     outn  vbp   vdd   vdd   sg13_lv_pmos w=32u  l=2u ng=8  as=7.28p  ad=6.08p  ps=43.64u pd=35.04u

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* Rz is about 77 kOhm, well above 1/gm6. The zero then lands near the second
* pole, which the common-mode loop needs for its phase margin. A longer Rz
* helps the loop in reset but costs margin in normal operation.

XRzp    x1    zp    vss   rppd w=0.5u l=190u b=0
XRzn    x2    zn    vss   rppd w=0.5u l=190u b=0

XCcp0   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp1   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp2   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp3   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp4   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp5   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp6   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp7   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp8   zp    outp  cap_cmim w=8.11u l=8.11u
XCcp9   zp    outp  cap_cmim w=8.11u l=8.11u

XCcn0   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn1   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn2   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn3   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn4   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn5   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn6   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn7   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn8   zn    outn  cap_cmim w=8.11u l=8.11u
XCcn9   zn    outn  cap_cmim w=8.11u l=8.11u

* ------------------------------------------------------------------------------
* Reset switches
* ------------------------------------------------------------------------------
* With rst high each input is tied to the opposite output through the reset
* switch of its pseudo-resistor, so the differential loop is removed here and
* only the common-mode loop runs.

XMsw1   outp  rst   outn  vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsw2   x1    rst   x2    vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_x1   x1    vss   20f
Cw_x2   x2    vss   20f
Cw_inp  inp   vss   10f
Cw_inn  inn   vss   10f
Cw_d1   d1    vss   10f
Cw_d2   d2    vss   10f
Cw_y1   y1    vss   10f
Cw_y2   y2    vss   10f
Cw_ncas ncas  vss   5f
Cw_s0   s0    vss   5f

.ends ota
