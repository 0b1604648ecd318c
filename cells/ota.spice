.subckt ota vdd vss inp inn out rst rst_b vbp vbpc vtrack

* INPUT PAIR
* The pair sits in its own well on the tail to keep the tail stack in saturation at slow.
XM1a n1 inp tail tail sg13_lv_pmos w=32u l=0.5u ng=8 ; cross-quad half, 16 um2, weak inversion
XM1b n1 inp tail tail sg13_lv_pmos w=32u l=0.5u ng=8 ; cross-quad half
XM2a nd inn tail tail sg13_lv_pmos w=32u l=0.5u ng=8 ; cross-quad half
XM2b nd inn tail tail sg13_lv_pmos w=32u l=0.5u ng=8 ; cross-quad half

* MIRROR LOAD
XM3 nd nd vss vss sg13_lv_nmos w=8u l=2u ng=2 ; diode under the inn side, 16 um2
XM4 n1 nd vss vss sg13_lv_nmos w=8u l=2u ng=2 ; 16 um2

* TAIL
* six segments of three units, all on in both phases; cutting them in reset
* moved the output by -90 mV (doc/failures.rst)
XMTS1 ts1 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=3
XMTC1 tail vbpc ts1 vdd sg13_lv_pmos w=6u l=0.5u ng=3
XMTS2 ts2 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=3
XMTC2 tail vbpc ts2 vdd sg13_lv_pmos w=6u l=0.5u ng=3
XMTS3 ts3 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=3
XMTC3 tail vbpc ts3 vdd sg13_lv_pmos w=6u l=0.5u ng=3
XMTS4 ts4 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=3
XMTC4 tail vbpc ts4 vdd sg13_lv_pmos w=6u l=0.5u ng=3
XMTS5 ts5 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=3
XMTC5 tail vbpc ts5 vdd sg13_lv_pmos w=6u l=0.5u ng=3
XMTS6 ts6 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=3
XMTC6 tail vbpc ts6 vdd sg13_lv_pmos w=6u l=0.5u ng=3

* OUTPUT STAGE
XM6 out n1 vss vss sg13_lv_nmos w=4u l=1u ng=4 ; gm/Id near 10 at 20 uA, 1u fingers like MT2
XM7 out vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=8 ; 8 units, 20 uA

* COMPENSATION
* Rz is a triode device with the same length as MT3 so that it tracks 1/gm6.
XMZ n1 vtrack nz vss sg13_lv_nmos w=3u l=2u ; Rz near 12 kOhm at tt
XCC nz out cap_cmim w=32.6u l=32.6u ; 1.6 pF for the unity-gain reset loop, bottom plate on out

* ESTIMATED WIRE LOADS
CWN1 n1 vss 3f
CWNZ nz vss 2f
CWTAIL tail vss 3f
CWOUT out vss 5f
.ends ota
