.include ota.spice
.include bias.spice

.subckt core vdd vss inp inn out rst rst_b
Xbias vdd vss vbp vbpc vtrack bias
Xota vdd vss inp inn out rst rst_b vbp vbpc vtrack ota
.ends core
