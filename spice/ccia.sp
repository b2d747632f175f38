* ==============================================================================
* ccia.sp   Eggmar chopper instrumentation amplifier, top level
* ==============================================================================

* The differential loop passes through ccia_loop as drive_p and drive_n out
* and op and on back, the null loop as nul_drive out and nul back. ccia joins
* each pair. The held benches instantiate ccia_loop alone and break the loops
* there. ccia_core and the other blocks come from the sign-off configuration,
* extracted where they are drawn.
* n-well junctions of the drawn core, which its extraction leaves out
* (generated from the layout's well report)
.include build/layout/ccia_core_wells.sp

.subckt ccia vdd vss inp inn outp outn clk rst_n vref st_short st_inj
xloop vdd vss inp inn outp outn clk rst_n vref st_short st_inj op on op on
+ nul nul ccia_loop
.ends ccia

.subckt ccia_loop vdd vss inp inn outp outn clk rst_n vref st_short st_inj
+ drive_p drive_n op on nul_drive nul

* bias and clocks
xbias  vbp vbn vocm vg vt wb vdd vss bias
xclk   clk rst_n st_short st_inj ga gb gc gd p1 p2 p1b p2b sp sn rst rstb vdd vss
+ clkgen

* self-test driver
xinj   vref tp tn sp sn vdd vss st_drv

* signal core
xcore  vdd vss inp inn outp outn ga gb gc gd p1 p2 p1b p2b rst rstb vbp vbn vocm
+ vg tp tn drive_p drive_n op on tail nul wb ccia_core

* input current null
xnul   tail vt nul_drive rst vbn vdd vss nulamp

* input pair well to substrate
xwells wb vss ccia_core_wells

.ends ccia_loop
