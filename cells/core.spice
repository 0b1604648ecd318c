.include ota.spice
.include bank_bias.spice
.include local_bias.spice

.subckt core vdd vss vcm rst_in inp inn out rst rst_b
Xbank_bias vdd vss vbp vbpc vbn vss bank_bias
Xlocal_bias vdd vss vbn vss vcm rst_in rst rst_b vbp_out vtrack local_bias
Xota vdd vss inp inn out rst rst_b vbp vbpc vbp_out vtrack ota
.ends core
