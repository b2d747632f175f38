* flat core as an extraction writes it, devices renumbered
.subckt ccia_core vdd vss xp xn tail vbp drive_p drive_n
X0 tail tail tail wb sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8.75u l=1u
X1 tail vbp vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X2 xota_d1 xp tail wb sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X3 tail xp xota_d1 wb sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X4 xota_d2 xn tail wb sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X5 xota_d2 xn tail wb sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X6 xota_x1 xota_pcas xota_d1 vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X7 xota_x2 xota_pcas xota_d2 vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X8 drive_p vbp vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X9 drive_n vbp vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X10 xota_y1 xota_nb vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X11 xota_y2 xota_nb vss vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X12 xota_x1 xota_ncas xota_y1 vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X13 xota_x2 xota_ncas xota_y2 vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X14 drive_p xota_x1 xota_s2 vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X15 drive_n xota_x2 xota_s2 vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u
+ l=1u
X99 xp cp cap_cmim l=8.11u w=8.11u
.ends
