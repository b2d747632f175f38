* ==============================================================================
* ota.sp   Two-stage Miller OTA, chopped CCIA core
* ==============================================================================

.subckt ota inp inn outp outn cmc vbp vbn rst tail nul wb vdd vss

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* tail, 40 units for the pair and one for the cascode bias
XMtail  tail  vbp   vdd   vdd   sg13_lv_pmos w=164u l=2u ng=41 as=32.3p  ad=31.9p  ps=188.2u pd=184u

* input pair, 700 um2 each for 1/f, weak inversion at 20 uA
* Fingers stay at 8.75 um because the model loses current per width above
* about 17 um per finger, and xrep in the bias shares this density. The well
* sits on wb, one source-drain voltage below the tail. The forward bias cuts
* the gate tunnelling current and its shot noise by about a quarter.
XM1     d1    inp   tail  wb    sg13_lv_pmos w=700u l=1u ng=80 as=135.6p ad=133p   ps=748.5u pd=730.4u
XM2     d2    inn   tail  wb    sg13_lv_pmos w=700u l=1u ng=80 as=135.6p ad=133p   ps=748.5u pd=730.4u

* input cascodes, wells on their sources
* They hold d1 and d2 one XRb drop below the tail, so the input devices keep
* a fixed source-drain voltage and their drains sit near their gates at 85 C.
XMc1    x1    pcas  d1    d1    sg13_lv_pmos w=112u l=1u ng=16 as=22.8p  ad=21.28p ps=137.6u pd=118.08u
XMc2    x2    pcas  d2    d2    sg13_lv_pmos w=112u l=1u ng=16 as=22.8p  ad=21.28p ps=137.6u pd=118.08u

* cascode gate, one input source-drain voltage and one cascode source-gate
* voltage below the tail
* The drop across XRb is the unit current times an rppd, so it grows with
* temperature like the saturation voltage of the input devices, though
* faster, which leaves the cascodes short at 85 C and 1.08 V.
XRb     tail  wb    vss   rppd w=0.5u l=376u b=0
XMb     pcas  pcas  wb    wb    sg13_lv_pmos w=5.6u l=1u ng=1  as=0.95p  ad=0.95p  ps=6.16u  pd=6.16u
XMbs    pcas  vbn   vss   vss   sg13_lv_nmos w=2u   l=2u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* load cascodes, weak inversion for low saturation voltage
XMc3    x1    ncas  y1    vss   sg13_lv_nmos w=100u l=1u ng=20 as=20.5p  ad=19p    ps=118.2u pd=107.6u
XMc4    x2    ncas  y2    vss   sg13_lv_nmos w=100u l=1u ng=20 as=20.5p  ad=19p    ps=118.2u pd=107.6u

* loads, 35 half units at nb and 2 units under cmc
* W/L = 1 per uA keeps the saturation voltage near 0.13 V. The nb loads are
* long for 1/f. The cmc units stay small to keep the cmfb pole high.
XM3a    y1    nb    vss   vss   sg13_lv_nmos w=140u l=8u ng=35 as=27.36p ad=26.6p  ps=161.3u  pd=155.04u
XM4a    y2    nb    vss   vss   sg13_lv_nmos w=140u l=8u ng=35 as=27.36p ad=26.6p  ps=161.3u  pd=155.04u
XM3b    y1    cmc   vss   vss   sg13_lv_nmos w=4.8u l=2.4u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
XM4b    y2    cmc   vss   vss   sg13_lv_nmos w=4.8u l=2.4u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u

* load bias, two 1 uA units into four half units
* This one branch sets all 35 half units, and its mismatch moves the output
* common mode through the cmfb range, so it has two units.
* The diode is cascoded like the loads, so its drain sits at the load drain
* voltage and the 17.5 uA share holds at every corner.
XMbt    nb    vbp   vdd   vdd   sg13_lv_pmos w=8u   l=2u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMcn    nb    ncas  ynb   vss   sg13_lv_nmos w=10u  l=1u ng=2  as=3.4p   ad=1.9p   ps=21.36u pd=10.76u
XMnb    ynb   nb    vss   vss   sg13_lv_nmos w=16u  l=8u ng=4  as=4.08p  ad=3.04p  ps=26.04u pd=17.52u

* load cascode bias, 0.5 uA
* Mcr runs at three times the load-cascode density, so y1 and y2 sit about
* 50 mV above the gate-source voltage of the wide diode Mlr, where the loads
* keep their margin at 85 C.
XMbc    ncas  vbp   vdd   vdd   sg13_lv_pmos w=2u   l=2u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMcr    ncas  ncas  yr    vss   sg13_lv_nmos w=0.8u l=1u ng=1  as=0.27p  ad=0.27p  ps=2.28u  pd=2.28u
XMlr    yr    yr    vss   vss   sg13_lv_nmos w=8u   l=8u ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Input current null
* ------------------------------------------------------------------------------
* Each input loses its net gate current through one long, narrow nMOS in weak
* inversion, which carries no more than the leakage it removes and has no
* well. The sinks are 12 um2 each, because their mismatch times the
* pseudo-resistance is a differential offset at the OTA outputs. The null
* amplifier outside the core feeds its output current into XMd through nul,
* closing the loop on the tail.
XMnp    inp   nul   ns    vss   sg13_lv_nmos w=0.3u l=40u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnn    inn   nul   ns    vss   sg13_lv_nmos w=0.3u l=40u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd     nul   nul   ns    vss   sg13_lv_nmos w=1.5u l=2u   ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u

* sink source level, one unit
* At ff, 85 C a sink leaks 1.5 nA with its gate on its source, so the sinks
* stand on ns, one diode above vss, and nul can take them below it. ns has a
* branch of its own, because the null current would move any shared node.
XMns1   ns    vbp   vdd   vdd   sg13_lv_pmos w=4u   l=2u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMns2   ns    ns    vss   vss   sg13_lv_nmos w=2u   l=2u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* drivers, 1 uA per 1u/4u unit
* The common source resistor lifts x1 and x2 by about 85 mV, which the load
* cascodes need at 85 C. It carries no differential signal.
XM6     outp  x1    s2    vss   sg13_lv_nmos w=8u   l=4u ng=8  as=1.82p  ad=1.52p  ps=13.64u pd=11.04u
XM7     outn  x2    s2    vss   sg13_lv_nmos w=8u   l=4u ng=8  as=1.82p  ad=1.52p  ps=13.64u pd=11.04u

XRs     s2    vss   vss   rppd w=0.5u l=10u b=0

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
* With rst high the pseudo-resistors clamp both inputs to vocm, and these
* shorts remove the differential loop, so only the common-mode loop runs. The
* output short is wide, because the second-stage mismatch current through it
* leaves a differential across the feedback capacitors, which the
* pseudo-resistors bleed off over about a millisecond after release.

XMsw1   outp  rst   outn  vss   sg13_lv_nmos w=10u  l=0.13u ng=2 as=3.4p  ad=1.9p  ps=21.36u pd=10.76u
XMsw2   x1    rst   x2    vss   sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends ota
