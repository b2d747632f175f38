* flat core as an extraction writes it, fingers as instances
.subckt core d g s b vss
X0 s s s b sg13_lv_pmos ad=2p pd=10u as=4p ps=20u w=1u l=1u pre_layout=0
X1 d g s b sg13_lv_pmos ad=1p pd=3u as=2p ps=5u w=2u l=1u pre_layout=0
X2 s g d b sg13_lv_pmos ad=3p pd=7u as=1p ps=3u
+ w=2u l=1u pre_layout=0
X3 d g s b sg13_lv_pmos ad=1p pd=3u as=2p ps=5u w=2u l=2u pre_layout=0
X4 xp cp cap_cmim l=8.11u w=8.11u
C0 d vss 1.5e-16
X5 d g vss vss sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=1u l=1u pre_layout=0
.ends
