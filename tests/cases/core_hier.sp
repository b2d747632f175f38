* schematic core with its blocks
.subckt ccia_core vdd vss inp inn
xota xp xn drive_p drive_n cmc vbp vbn rst tail nul wb vdd vss ota
xcmfb op on vocm cmc vbp vdd vss cmfb
.ends ccia_core
.subckt ota inp inn outp outn cmc vbp vbn rst tail nul wb vdd vss
XM1 d1 inp tail wb sg13_lv_pmos w=700u l=1u
.ends ota
