* a cut-down core in the shape of the schematic: bank_bias, local_bias and ota below core
.subckt bank_bias vdd vss vbp vbpc vbn vsn
XM8 vbp tap_a tail vss sg13_lv_nmos w=4u l=1u
XM10 vbp mirror vdd vdd sg13_lv_pmos w=0.4u l=2u
XM9 mirror mirror vdd vdd sg13_lv_pmos w=0.4u l=2u
XM12 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u
+ ng=2
XR1 drain_a tap_a vss rppd w=0.5u l=98u b=0
XM33 vbn vbp vdd vdd sg13_lv_pmos w=2u l=2u
.ends
.subckt local_bias vdd vss vbn vsn vcm rst_in rst rst_b vbp_out vtrack
XM35 vbp_out vbn vsn vss sg13_lv_nmos w=1u l=8u
XMT1 vtrack track_gate vdd vdd sg13_lv_pmos w=64u l=4u ng=32
XMT2 mt2_low mt2 vss vss sg13_lv_nmos w=1u l=1u
XMT2C mt2 mt2 mt2_low vss sg13_lv_nmos w=10u l=0.5u ng=2
.ends
.subckt ota vdd vss inp inn out rst rst_b vbp vbpc vbp_out vtrack
XMTC1 tail vbpc ts1 vdd sg13_lv_pmos w=6u l=0.5u ng=3
XMTC2 tail vbpc ts2 vdd sg13_lv_pmos w=6u l=0.5u ng=3
XM1a n1 inp tail tail sg13_lv_pmos w=32u l=0.5u ng=8
XM6 out_low n1 vss vss sg13_lv_nmos w=4u l=1u ng=4 ; driver
XM6C out n1 out_low vss sg13_lv_nmos w=40u l=0.5u ng=8
XCC1 nz1 out cap_cmim w=22.3u l=22.3u
.ends ota
.subckt core vdd vss vcm rst_in inp inn out rst rst_b
Xbank_bias vdd vss vbp vbpc vbn vss bank_bias
Xlocal_bias vdd vss vbn vss vcm rst_in rst rst_b vbp_out vtrack local_bias
Xota vdd vss inp inn out rst rst_b vbp vbpc vbp_out vtrack ota
.ends core
