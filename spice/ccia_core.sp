* ==============================================================================
* ccia_core.sp   Drawn signal core: choppers, capacitors, OTA, CMFB
* ==============================================================================

* The OTA outputs leave as drive_p and drive_n and the loop returns as op and
* on, and the null amplifier outside reads tail and drives nul, so both loops
* can be opened at ports of the extracted cell.
.subckt ccia_core vdd vss inp inn outp outn ga gb gc gd p1 p2 p1b p2b rst
+ rstb vbp vbn vocm vg tp tn drive_p drive_n op on tail nul wb

* input chopper and capacitors
xchin  inp inn cp cn ga gb gc gd vss chop_in
xcaps  cp cn xp xn on op tp tn vss cap_array

* feedback resistance
* Cfb of the positive input returns from the negative output, and vice versa.
xresp  xp on vg rst rstb vocm vdd vss pseudo_res
xresn  xn op vg rst rstb vocm vdd vss pseudo_res

* amplifier
xota   xp xn drive_p drive_n cmc vbp vbn rst tail nul wb vdd vss ota
xcmfb  op on vocm cmc vbp vdd vss cmfb

* output chopper
xchout op on outp outn p1 p2 p1b p2b vdd vss chop_out

.ends ccia_core
