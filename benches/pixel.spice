* BENCH LEVELS
* fd reset level and the follower's gain at tt (0.86 to 0.865 over the corners)
.param fd_reset=1.08 sf_gain=0.86

.subckt pixel vdd vss fd col vbn

* SOURCE FOLLOWER
XMSF vdd fd col vss sg13_lv_nmos w=20u l=0.5u ng=4 ; low VGS for column-line headroom

* COLUMN SINK
* the bench feeds 15 uA into vbn, so the sink follows the corner
XMBIAS vbn vbn vss vss sg13_lv_nmos w=20u l=1u ng=4
XMSINK col vbn vss vss sg13_lv_nmos w=20u l=1u ng=4 ; low VDSAT for the over-range step

* WIRE LOAD
Cline col vss 1.5p ; estimated column-line wire load

.ends pixel
