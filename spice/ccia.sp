* ==============================================================================
* ccia.sp   Eggmar chopper instrumentation amplifier, top level
* ==============================================================================

* The loop passes through ccia_loop twice, leaving the OTA as drive_p and
* drive_n and returning as op and on. Here both pairs are one net. The
* stability benches instantiate ccia_loop alone and break the loop there.
.subckt ccia vdd vss inp inn outp outn clk rst_n vref st_short st_inj
xloop vdd vss inp inn outp outn clk rst_n vref st_short st_inj op on op on ccia_loop
.ends ccia

.subckt ccia_loop vdd vss inp inn outp outn clk rst_n vref st_short st_inj
+ drive_p drive_n op on

* bias and clocks
xbias  vbp vbn vocm vg vdd vss bias
xclk   clk rst_n st_short st_inj ga gb gc gd p1 p2 p1b p2b sp sn rst vdd vss clkgen

* input chopper and capacitors
xchin  inp inn cp cn ga gb gc gd vss chop_in
xcaps  cp cn xp xn on op tp tn vss cap_array
xinj   vref tp tn sp sn vdd vss st_drv

* feedback resistance
* Cfb of the positive input returns from the negative output, and vice versa.
xresp  xp on vg rst vdd vss pseudo_res
xresn  xn op vg rst vdd vss pseudo_res

* amplifier
xota   xp xn drive_p drive_n cmc vbp vbn rst vdd vss ota
xcmfb  op on vocm cmc vbp vdd vss cmfb

* output chopper
xchout op on outp outn p1 p2 p1b p2b vdd vss chop_out

* wire estimates
Cw_op  op  vss 20f
Cw_on  on  vss 20f
Cw_opn op  on  2f

.ends ccia_loop
