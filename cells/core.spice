.include ota.spice
.include bias.spice

.subckt core vdd vss inp inn out rst rst_b
Xbias vdd vss vbp vbpc vbp_out vtrack bias
Xota vdd vss inp inn out rst rst_b vbp vbpc vbp_out vtrack ota
.ends core
