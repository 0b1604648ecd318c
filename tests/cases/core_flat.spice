* a cut-down core in the shape of an extracted netlist: flat, devices renumbered,
* one line per finger, drain and source as the extractor found them
.subckt core vdd vss vcm rst_in inp inn out rst rst_b
X0 xbank_bias_tail xbank_bias_tap_a vbp vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=1u pre_layout=0
X1 vdd xbank_bias_mirror xbank_bias_mirror vdd sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=2u pre_layout=0
X3 vbp xbank_bias_tap_a xbank_bias_tail vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=2u l=1u pre_layout=0
X4 vbp xbank_bias_mirror vdd vdd sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=2u pre_layout=0
X7 vdd xbank_bias_mirror vbp vdd sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=2u pre_layout=0
X9 vdd vbp vdd vdd sg13_lv_pmos ad=2p pd=12u as=2p ps=12u w=5u l=10u pre_layout=0
X10 xbank_bias_drain_a xbank_bias_tap_a vss rppd w=0.5u l=49u b=0
X11 xlocal_bias_mt2_low xlocal_bias_mt2 vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X12 xlocal_bias_mt2 xlocal_bias_mt2 xlocal_bias_mt2_low vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X13 xlocal_bias_mt2_low xlocal_bias_mt2 xlocal_bias_mt2 vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X20 vss xota_n1 xota_out_low vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X21 xota_out_low xota_n1 vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X22 vss xota_n1 xota_out_low vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X23 xota_out_low xota_n1 vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=1u pre_layout=0
X24 out xota_n1 xota_out_low vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X30 xota_tail vbpc net_7_85_133_8 vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X31 net_9_15_133_8 vbpc xota_tail vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X32 xota_n1 inp xota_tail xota_tail sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X40 vtrack xlocal_bias_track_gate vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=4u pre_layout=0
X41 xota_nz1 out cap_cmim l=22.3u w=22.3u
Cw1 vbp vdd 1.2e-14
Cw2 xota_n1 vss 4.6e-15
.ends core
