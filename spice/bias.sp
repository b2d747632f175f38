* ==============================================================================
* bias.sp   Beta-multiplier reference with start-up
* ==============================================================================

.subckt bias vbp vbn vocm vg vt wb vdd vss

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
* xm1 and xm2 are wide so that they stay in weak inversion and the current
* stays close to Ut*ln(4)/R. The reference branch current is the drain current
* of xm2, equal to V(ns)/(xr1 + xr2).
xm1  n1   n1   vss  vss  sg13_lv_nmos w=40u  l=2u ng=20 as=8.2p  ad=7.6p  ps=52.2u  pd=47.6u   $ weak inversion at 2 uA
xm2  vbp  n1   ns   vss  sg13_lv_nmos w=160u l=2u ng=80 as=31p   ad=30.4p ps=195u   pd=190.4u  $ four times xm1
xm3  vbp  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ two vbp units
xm4  n1   vbp  vdd  vdd  sg13_lv_pmos w=8u   l=2u ng=2  as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ copy of xm3
xr1  ns   nr   vss  rppd w=0.5u l=27u b=0                                                      $ 14 kOhm
xr2  nr   vss  vss  rppd w=0.5u l=27u b=0                                                      $ 14 kOhm

* nMOS reference
xm5  vbn  vbp  vdd  vdd  sg13_lv_pmos w=4u   l=2u       as=1.36p ad=1.36p ps=8.68u  pd=8.68u   $ one vbp unit
xm6  vbn  vbn  vss  vss  sg13_lv_nmos w=2u   l=2u       as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ one vbn unit

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* xk1 stays on after start. Its gate sits on vocm, which the resistor string
* below holds whether or not the reference runs. It is narrow and long, so its
* idle current is about 30 nA.
xk1  start vocm vdd  vdd  sg13_lv_pmos w=0.15u l=20u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up
xk2  start vbn  vss  vss  sg13_lv_nmos w=2u    l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ overrides xk1
xk3  vbp   start vss vss  sg13_lv_nmos w=0.3u  l=4u   as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, low off leakage

* ------------------------------------------------------------------------------
* Tail level and vocm
* ------------------------------------------------------------------------------
* The null loop in the OTA holds its tail at vt, so the OTA inputs settle one
* input-pair source-gate voltage below vt. xrep is one twentieth of an input
* device at about the pair's current density, and vocm sits one of its
* source-gate voltages below vt, so outputs and inputs share a common mode.
* Its well is the input pair's well bias from the OTA, so both carry the same
* forward bias.
* vt is about 0.71 vdd plus 0.29 of that voltage. This keeps 50 mV over
* saturation in the tail source at ff, 85 C, 1.08 V and in the stack below the
* tail at ss, 0 C, 1.08 V.
xs1  vdd  s1   vss  rppd w=0.5u l=231u b=0                                                     $ 120 kOhm
xs2  s1   vt   vss  rppd w=0.5u l=231u b=0
xrep vocm vocm vt   wb   sg13_lv_pmos w=35u l=1u ng=4 as=9.275p ad=6.65p ps=54.62u pd=36.52u   $ 1/20 of xm1 in the ota
xs3  vocm s3   vss  rppd w=0.5u l=231u b=0
xs4  s3   s4   vss  rppd w=0.5u l=231u b=0
xs5  s4   s5   vss  rppd w=0.5u l=231u b=0
xs6  s5   s6   vss  rppd w=0.5u l=231u b=0
xs7  s6   vss  vss  rppd w=0.5u l=231u b=0

* ------------------------------------------------------------------------------
* Pseudo-resistor replica
* ------------------------------------------------------------------------------
* xq1 is 100 copies of one pseudo-resistor half and must carry 100 times the
* wanted half current (xq6). The loop sets vg, which biases the follower sinks
* in every pseudo_res. The replica sits at vocm, as the pseudo-resistors do.
xq1  qd    qg    vocm vocm sg13_lv_pmos w=60u   l=4u  ng=100 as=11.58p ad=11.4p ps=99.8u pd=98u $ 100 pseudo halves
xq2  qf    vocm  qg   vss  sg13_lv_nmos w=2u    l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ follower copy
xq3  qf    qf    vdd  vdd  sg13_lv_pmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drain drop copy
xq4  qg    vg    vss  vss  sg13_lv_nmos w=0.15u l=40u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sink copy
xq5  qd    qd    vss  vss  sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, sets the replica drain level
xq6  vg    qd    vss  vss  sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of xq5
xq7  vg    vbp   vdd  vdd  sg13_lv_pmos w=0.3u  l=80u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 nA at tt
xq8  vss   vg    vss  vss  sg13_lv_nmos w=20u   l=10u  as=6.8p   ad=6.8p   ps=40.68u pd=40.68u $ 2 pF, dominant pole

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
xcp1 vdd  vbp  cap_cmim w=8.11u l=8.11u
xcp2 vdd  vbp  cap_cmim w=8.11u l=8.11u
xcp3 vdd  vbp  cap_cmim w=8.11u l=8.11u
xcp4 vdd  vbp  cap_cmim w=8.11u l=8.11u
xcn1 vbn  vss  cap_cmim w=8.11u l=8.11u
xcn2 vbn  vss  cap_cmim w=8.11u l=8.11u
xcn3 vbn  vss  cap_cmim w=8.11u l=8.11u
xcn4 vbn  vss  cap_cmim w=8.11u l=8.11u
xco1 vocm vss  cap_cmim w=8.11u l=8.11u
xco2 vocm vss  cap_cmim w=8.11u l=8.11u
xco3 vocm vss  cap_cmim w=8.11u l=8.11u
xco4 vocm vss  cap_cmim w=8.11u l=8.11u
xct1 vt   vss  cap_cmim w=8.11u l=8.11u
xct2 vt   vss  cap_cmim w=8.11u l=8.11u

* wire estimates
cwbp vbp  vss  100f
cwbn vbn  vss  100f
cwcm vocm vss  50f
cwvg vg   vss  50f
cwvt vt   vss  30f

.ends bias
