* flat local_bias as an extractor writes it: XM35 in two fingers, drain and source either way round
.subckt local_bias vdd vss vbn vsn vcm rst_in rst rst_b vbp_out vtrack
X3 vbp_out vbn vsn vss sg13_lv_nmos w=0.5u l=8u
X7 vsn vbn vbp_out vss sg13_lv_nmos w=0.5u l=8u
X9 vbp_out vbp_out vdd vdd sg13_lv_pmos w=2u l=2u
X12 track_sense vbn vss vss sg13_lv_nmos w=2u l=8u
C1 vbn vsn 2.1e-15
.ends
