.subckt ota vdd vss inp inn out rst rst_b vbp vbpc vbp_out vtrack

* INPUT PAIR
* The pair sits in its own well on the tail to keep the tail stack in saturation at slow.
XM1a n1 inp tail tail sg13_lv_pmos w=32u l=0.5u ng=8 ; cross-quad half, 16 um2, weak inversion
XM1b n1 inp tail tail sg13_lv_pmos w=32u l=0.5u ng=8 ; cross-quad half
XM2a nd inn tail tail sg13_lv_pmos w=32u l=0.5u ng=8 ; cross-quad half
XM2b nd inn tail tail sg13_lv_pmos w=32u l=0.5u ng=8 ; cross-quad half

* MIRROR LOAD
* Each mirror device is a self-cascode: a long lower device under a wide short
* one on the same gate. The upper device holds the lower one's drain near
* 0.1 V, which raises the resistance at n1 without a bias line.
XM3 nd_low nd vss vss sg13_lv_nmos w=4u l=2u ; 8 um2 for matching
XM3C nd nd nd_low vss sg13_lv_nmos w=16u l=0.5u ng=4
XM4 n1_low nd vss vss sg13_lv_nmos w=4u l=2u ; 8 um2 for matching
XM4C n1 nd n1_low vss sg13_lv_nmos w=16u l=0.5u ng=4

* TAIL
* Six segments of three units stay on in both phases. A constant tail keeps
* the offset stored in reset equal to the offset in amplify.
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
* A single NMOS reaches a gm/gds of only 25 to 35 with 0.3 V across it, at any
* length, so M6 is a self-cascode like the mirror. MT2 in the bias block must
* stay a quarter-width copy of both devices, or Rz stops tracking 1/gm6.
XM6 out_low n1 vss vss sg13_lv_nmos w=4u l=1u ng=4 ; gm/Id near 9 at 23 uA (tt)
XM6C out n1 out_low vss sg13_lv_nmos w=40u l=0.5u ng=8 ; wide and short for headroom at 0.3 V out
XM7 out vbp_out vdd vdd sg13_lv_pmos w=32u l=2u ng=16 ; 16 units at half density, 23 uA at tt

* AMPLIFY COMPENSATION
* Rz is a triode device with the same length as MT3 so that it tracks 1/gm6.
XMZ1 n1 vtrack nz1 vss sg13_lv_nmos w=3.3u l=2u ; Rz1 near 18 kOhm at tt
XCC1 nz1 out cap_cmim w=22.3u l=22.3u ; 0.75 pF, bottom plate on out

* RESET COMPENSATION
* A second Miller branch joins only while rst is high. Its switch sits on the
* output side, where it conducts at 0.3 V in reset, so Rz2 keeps its gate on
* vtrack and the bias node sees no switching charge.
XMZ2 n1 vtrack nz2 vss sg13_lv_nmos w=4.6u l=2u ; Rz2 near 12 kOhm at tt
XCC2A nz2 nc2 cap_cmim w=23.1u l=23.1u ; 2.4 pF in three units, bottom plates on the switch
XCC2B nz2 nc2 cap_cmim w=23.1u l=23.1u
XCC2C nz2 nc2 cap_cmim w=23.1u l=23.1u
XMS2 nc2 rst_slow out vss sg13_lv_nmos w=2u l=0.13u ; 0.5 to 1.5 kOhm at 0.3 V, small against Rz2

* BRANCH SWITCH DRIVE
* The weak pull-down lets the branch open about a nanosecond after the reset
* switch, so its charge lands once inn is isolated and leaves no lasting error.
XMSU rst_slow rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMSD rst_slow rst_b vss vss sg13_lv_nmos w=0.15u l=4u ; weak on purpose

.ends ota
