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
XM1     x1    inp   tail  tail  sg13_lv_pmos w=700u l=1u ng=80 as=135.6p ad=133p   ps=748.5u pd=730.4u
XM2     x2    inn   tail  tail  sg13_lv_pmos w=700u l=1u ng=80 as=135.6p ad=133p   ps=748.5u pd=730.4u

* loads, 18 fixed units and 2 units under cmc (gm ratio about 0.4)
XM3a    x1    nb    vss   vss   sg13_lv_nmos w=18u  l=4u ng=18 as=3.72p  ad=3.42p  ps=27.44u pd=24.84u
XM4a    x2    nb    vss   vss   sg13_lv_nmos w=18u  l=4u ng=18 as=3.72p  ad=3.42p  ps=27.44u pd=24.84u
XM3b    x1    cmc   vss   vss   sg13_lv_nmos w=2u   l=4u ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
XM4b    x2    cmc   vss   vss   sg13_lv_nmos w=2u   l=4u ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u

* load bias, one 1 uA unit into a load-unit diode
XMbt    nb    vbp   vdd   vdd   sg13_lv_pmos w=4u   l=2u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMnb    nb    nb    vss   vss   sg13_lv_nmos w=1u   l=4u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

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

* drivers, load-unit density so x1 and x2 sit near nb
XM6     outp  x1    vss   vss   sg13_lv_nmos w=8u   l=4u ng=8  as=1.82p  ad=1.52p  ps=13.64u pd=11.04u
XM7     outn  x2    vss   vss   sg13_lv_nmos w=8u   l=4u ng=8  as=1.82p  ad=1.52p  ps=13.64u pd=11.04u

* loads, 8 units
XM8     outp  vbp   vdd   vdd   sg13_lv_pmos w=32u  l=2u ng=8  as=7.28p  ad=6.08p  ps=43.64u pd=35.04u
XM9     outn  vbp   vdd   vdd   sg13_lv_pmos w=32u  l=2u ng=8  as=7.28p  ad=6.08p  ps=43.64u pd=35.04u

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* Rz is about 57 kOhm, well above 1/gm6. The zero then lands near the second
* pole, which the common-mode loop needs for its phase margin.

XRzp    x1    zp    vss   rppd w=0.5u l=140u b=0
XRzn    x2    zn    vss   rppd w=0.5u l=140u b=0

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
Cw_s0   s0    vss   5f

.ends ota
