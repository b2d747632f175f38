* ==============================================================================
* chop_in.sp   Input chopper and input short
* ==============================================================================

.subckt chop_in inp inn outp outn ga gb gc gd vss

* straight switches, phase 1
* 10u/0.13u gives 84 ohm at 54 mV and 220 ohm at 0.3 V (1.08 V, ss, 0 C)
XMA outp ga inp vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p  as=3.4p  pd=10.76u ps=21.36u
XMB outn gb inn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p  as=3.4p  pd=10.76u ps=21.36u

* crossed switches, phase 2
XMC outn gc inp vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p  as=3.4p  pd=10.76u ps=21.36u
XMD outp gd inn vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p  as=3.4p  pd=10.76u ps=21.36u

.ends chop_in
