* ==============================================================================
* clkgen.sp   Chopper phases, input short and self-test gating
* ==============================================================================

.subckt clkgen clk rst_n st_short st_inj ga gb gc gd p1 p2 p1b p2b sp sn rst
+ rstb vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
XBCK  clkb   clk      vdd vss sg13g2_buf_1
XICK  clkn   clkb     vdd vss sg13g2_inv_1
XBRS  rstb   rst_n    vdd vss sg13g2_buf_1
XBSH  short  st_short vdd vss sg13g2_buf_1
XBIJ  inject st_inj   vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Non-overlapping phases
* ------------------------------------------------------------------------------
XNP1  ph1    clkn  late2 vdd vss sg13g2_nor2_1
XNP2  ph2    clkb  late1 vdd vss sg13g2_nor2_1

* phase 1 delay
* An RC delay sets the non-overlap, because the passives move by only about 20%
* over the corners and the cells add a few nanoseconds. The rppd of about
* 103 kohm and four 100 fF cap_cmim units give 24 to 38 ns.
XDA1  ramp1a ph1    vdd vss sg13g2_inv_1
XRD1  ramp1a ramp1b vss rppd w=0.5u l=200u b=0
XCD1a ramp1b vss    cap_cmim w=8.11u l=8.11u
XCD1b ramp1b vss    cap_cmim w=8.11u l=8.11u
XCD1c ramp1b vss    cap_cmim w=8.11u l=8.11u
XCD1d ramp1b vss    cap_cmim w=8.11u l=8.11u
XDB1  late1  ramp1b vdd vss sg13g2_inv_1

* phase 2 delay
XDA2  ramp2a ph2    vdd vss sg13g2_inv_1
XRD2  ramp2a ramp2b vss rppd w=0.5u l=200u b=0
XCD2a ramp2b vss    cap_cmim w=8.11u l=8.11u
XCD2b ramp2b vss    cap_cmim w=8.11u l=8.11u
XCD2c ramp2b vss    cap_cmim w=8.11u l=8.11u
XCD2d ramp2b vss    cap_cmim w=8.11u l=8.11u
XDB2  late2  ramp2b vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Input chopper gates
* ------------------------------------------------------------------------------
XGA   ga     ph1   short vdd vss sg13g2_or2_1
XGB   gb     short ph1   vdd vss sg13g2_nor2b_1
XGC   gc     ph2   short vdd vss sg13g2_or2_1
XGD   gd     short ph2   vdd vss sg13g2_nor2b_1

* ------------------------------------------------------------------------------
* Output chopper gates
* ------------------------------------------------------------------------------
XP1   p1     ph1   vdd vss sg13g2_buf_1
XP1B  p1b    ph1   vdd vss sg13g2_inv_1
XP2   p2     ph2   vdd vss sg13g2_buf_1
XP2B  p2b    ph2   vdd vss sg13g2_inv_1

* ------------------------------------------------------------------------------
* Self-test and reset
* ------------------------------------------------------------------------------
XSP   sp     inject ph1 vdd vss sg13g2_and2_1
XSN   sn     inject ph2 vdd vss sg13g2_and2_1
XRST  rst    rstb   vdd vss sg13g2_inv_1

* wire estimates
CWP1  ph1    vss 5f
CWP2  ph2    vss 5f
CWGA  ga     vss 10f
CWGB  gb     vss 10f
CWGC  gc     vss 10f
CWGD  gd     vss 10f
CWO1  p1     vss 10f
CWO2  p2     vss 10f
CWO3  p1b    vss 10f
CWO4  p2b    vss 10f
CWSP  sp     vss 5f
CWSN  sn     vss 5f
CWRS  rst    vss 10f
CWRB  rstb   vss 10f

.ends clkgen
