* ==============================================================================
* cmfb.sp   Difference-difference common-mode feedback amplifier
* ==============================================================================

.subckt cmfb outp outn vocm cmc vbp vdd vss

* ------------------------------------------------------------------------------
* Tails
* ------------------------------------------------------------------------------
* One 1 uA unit per pair. A pMOS tail keeps its headroom at 1.08 V and 0 C,
* where an nMOS pair tail collapses with vocm near 0.32 V.

XMta    sa    vbp   vdd   vdd   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtb    sb    vbp   vdd   vdd   sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* Difference-difference pairs
* ------------------------------------------------------------------------------
* Moderate inversion sets both the linear range (outputs at vocm +/- 0.15 V)
* and the loop transconductance. A wider pair crosses too close to the
* second pole of the OTA, a narrower one leaves the tails without headroom.

XMa1    cmc   outp  sa    sa    sg13_lv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMa2    vss   vocm  sa    sa    sg13_lv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb1    cmc   outn  sb    sb    sg13_lv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb2    vss   vocm  sb    sb    sg13_lv_pmos w=2u l=3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Output diode
* ------------------------------------------------------------------------------
* One OTA cmc unit at 1 uA. The OTA puts two such units under cmc, so the
* correction range is 0 to 4 uA per side around the 2 uA nominal. The unit
* is short to keep the gate area on cmc small.

XMd     cmc   cmc   vss   vss   sg13_lv_nmos w=2.4u l=2.4u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

.ends cmfb
