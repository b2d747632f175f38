* ==============================================================================
* bias.sp   Beta-multiplier reference with start-up
* ==============================================================================

.subckt bias vbp vbn vocm vg vdd vss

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
* xk1 stays on after start. Its gate is held at half the supply by the
* divider and it is narrow and long, so its idle current is about 30 nA.
xk1  start half vdd  vdd  sg13_lv_pmos w=0.15u l=20u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up
xk2  start vbn  vss  vss  sg13_lv_nmos w=2u    l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ overrides xk1
xk3  vbp   start vss vss  sg13_lv_nmos w=0.3u  l=4u   as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, low off leakage

* ------------------------------------------------------------------------------
* vocm divider
* ------------------------------------------------------------------------------
* Ten equal segments of 120 kOhm, vocm at 3/10, the replica tap at 4/10
xd1  vdd  d1   vss  rppd w=0.5u l=231u b=0
xd2  d1   d2   vss  rppd w=0.5u l=231u b=0
xd3  d2   d3   vss  rppd w=0.5u l=231u b=0
xd4  d3   d4   vss  rppd w=0.5u l=231u b=0
xd5  d4   half vss  rppd w=0.5u l=231u b=0
xd6  half tap  vss  rppd w=0.5u l=231u b=0
xd7  tap  vocm vss  rppd w=0.5u l=231u b=0
xd8  vocm d8   vss  rppd w=0.5u l=231u b=0
xd9  d8   d9   vss  rppd w=0.5u l=231u b=0
xd10 d9   vss  vss  rppd w=0.5u l=231u b=0

* ------------------------------------------------------------------------------
* Pseudo-resistor replica
* ------------------------------------------------------------------------------
* xq1 is 100 copies of one pseudo-resistor half and must carry 100 times the
* wanted half current (xq6). The loop sets vg, which biases the follower sinks
* in every pseudo_res. The replica sits at 0.4 vdd rather than vocm, because
* xq4 needs room for its drain, so the pseudo-resistor follower sees a little
* less body effect than xq2.
xq1  qd    qg    tap  tap  sg13_lv_pmos w=60u   l=4u  ng=100 as=11.58p ad=11.4p ps=99.8u pd=98u $ 100 pseudo halves
xq2  qf    tap   qg   vss  sg13_lv_nmos w=2u    l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u $ follower copy
xq3  qf    qf    vdd  vdd  sg13_lv_pmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ drain drop copy
xq4  qg    vg    vss  vss  sg13_lv_nmos w=0.15u l=40u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ sink copy
xq5  qd    qd    vss  vss  sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so vg stays above 0.1 V
xq6  vg    qd    vss  vss  sg13_lv_nmos w=0.15u l=10u  as=0.051p ad=0.051p ps=0.98u pd=0.98u $ copy of xq5
xq7  vg    vbp   vdd  vdd  sg13_lv_pmos w=0.3u  l=45u  as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 4 nA at tt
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

* wire estimates
cwbp vbp  vss  100f
cwbn vbn  vss  100f
cwcm vocm vss  50f
cwvg vg   vss  50f

.ends bias
