* ==============================================================================
* st_drv.sp   Self-test driver for the injection capacitors
* ==============================================================================

.subckt st_drv vref injp injn sp sn vdd vss

* phase inverters
XPIP spb sp vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XNIP spb sp vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u
XPIN snb sn vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u
XNIN snb sn vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u

* positive side
* 1u/0.13u gives about 1 kohm at 100 mV, far below the 1 us settling need
XNRP injp sp  vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNGP injp spb vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* negative side
XNRN injn sn  vref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNGN injn snb vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire estimates
CWRF vref vss 5f
CWIP injp vss 4f
CWIN injn vss 4f

.ends st_drv
