* ==============================================================================
* chop_out.sp   Output chopper driving the sampling loads
* ==============================================================================

.subckt chop_out inp inn outp outn p1 p2 p1b p2b vdd vss

* straight gates, phase 1
* nMOS 7u/0.13u holds 2 kohm at vocm + 0.15 V, 1.08 V, ss, 0 C, where the pMOS is off
* pMOS as wide as the nMOS, so their gate overlap charges cancel
XN1P outp p1  inp vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XP1P outp p1b inp vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XN1N outn p1  inn vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XP1N outn p1b inn vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

* crossed gates, phase 2
XN2P outp p2  inn vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XP2P outp p2b inn vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XN2N outn p2  inp vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
XP2N outn p2b inp vdd sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u

.ends chop_out
