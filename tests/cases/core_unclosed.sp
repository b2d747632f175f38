.subckt ccia_core vdd vss
X1 a b c d sg13_lv_pmos w=1u l=1u
