threshold of sg13_lv against channel length

* the Makefile puts the corner's .lib and .temp lines ahead of this deck
* constant-current threshold: |VGS| where |ID| = 100 nA x W/L at |VDS| = 0.6 V, W = 5 um

* NMOS
Vgn gn 0 0
Vdn1 dn1 0 0.6
XN1 dn1 gn 0 0 sg13_lv_nmos w=5u l=0.13u
Vdn2 dn2 0 0.6
XN2 dn2 gn 0 0 sg13_lv_nmos w=5u l=0.3u
Vdn3 dn3 0 0.6
XN3 dn3 gn 0 0 sg13_lv_nmos w=5u l=0.5u
Vdn4 dn4 0 0.6
XN4 dn4 gn 0 0 sg13_lv_nmos w=5u l=1u
Vdn5 dn5 0 0.6
XN5 dn5 gn 0 0 sg13_lv_nmos w=5u l=2u
Vdn6 dn6 0 0.6
XN6 dn6 gn 0 0 sg13_lv_nmos w=5u l=5u
Vdn7 dn7 0 0.6
XN7 dn7 gn 0 0 sg13_lv_nmos w=5u l=10u

* PMOS
Vgp gp 0 0
Vdp1 dp1 0 -0.6
XP1 dp1 gp 0 0 sg13_lv_pmos w=5u l=0.13u
Vdp2 dp2 0 -0.6
XP2 dp2 gp 0 0 sg13_lv_pmos w=5u l=0.3u
Vdp3 dp3 0 -0.6
XP3 dp3 gp 0 0 sg13_lv_pmos w=5u l=0.5u
Vdp4 dp4 0 -0.6
XP4 dp4 gp 0 0 sg13_lv_pmos w=5u l=1u
Vdp5 dp5 0 -0.6
XP5 dp5 gp 0 0 sg13_lv_pmos w=5u l=2u
Vdp6 dp6 0 -0.6
XP6 dp6 gp 0 0 sg13_lv_pmos w=5u l=5u
Vdp7 dp7 0 -0.6
XP7 dp7 gp 0 0 sg13_lv_pmos w=5u l=10u

.control
set num_threads=1
echo length_um nmos_vt_v pmos_vt_v
dc Vgn 0 1 1m
meas dc vtn1 find v(gn) when i(vdn1)=-3.84615u
meas dc vtn2 find v(gn) when i(vdn2)=-1.66667u
meas dc vtn3 find v(gn) when i(vdn3)=-1u
meas dc vtn4 find v(gn) when i(vdn4)=-0.5u
meas dc vtn5 find v(gn) when i(vdn5)=-0.25u
meas dc vtn6 find v(gn) when i(vdn6)=-0.1u
meas dc vtn7 find v(gn) when i(vdn7)=-0.05u
set nmos1 = $&vtn1
set nmos2 = $&vtn2
set nmos3 = $&vtn3
set nmos4 = $&vtn4
set nmos5 = $&vtn5
set nmos6 = $&vtn6
set nmos7 = $&vtn7
dc Vgp 0 -1 -1m
meas dc vtp1 find v(gp) when i(vdp1)=3.84615u
meas dc vtp2 find v(gp) when i(vdp2)=1.66667u
meas dc vtp3 find v(gp) when i(vdp3)=1u
meas dc vtp4 find v(gp) when i(vdp4)=0.5u
meas dc vtp5 find v(gp) when i(vdp5)=0.25u
meas dc vtp6 find v(gp) when i(vdp6)=0.1u
meas dc vtp7 find v(gp) when i(vdp7)=0.05u
echo 0.13 $nmos1 $&vtp1
echo 0.3 $nmos2 $&vtp2
echo 0.5 $nmos3 $&vtp3
echo 1 $nmos4 $&vtp4
echo 2 $nmos5 $&vtp5
echo 5 $nmos6 $&vtp6
echo 10 $nmos7 $&vtp7
.endc
.end
