* a small bias-like subcircuit for the split test
.subckt other vdd vss vbp
XM8 vbp vbp vss vss sg13_lv_nmos w=1u l=1u
.ends other
.subckt bias vdd vss vbp vbpc vtrack
XM1 inner vbp vdd vdd sg13_lv_pmos w=4u l=2u
XM8 vbp tap tail vss sg13_lv_nmos w=4u l=1u
XM10 vbp mirror vdd vdd sg13_lv_pmos w=0.4u l=2u
XM12 vdd vbp vdd vdd sg13_lv_pmos w=20u l=10u
+ ng=4
XM32 vbp start vss vss sg13_lv_nmos w=1u l=4u
.ends
