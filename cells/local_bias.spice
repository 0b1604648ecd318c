.subckt local_bias vdd vss vbn vsn vcm rst_in rst rst_b vbp_out vtrack

* DRIVER LOAD BIAS
* M7 in the OTA runs at half the unit current density, so it is still saturated
* with 0.18 V across it (0.9 V out at slow). Half a unit current is mirrored from
* the bank's gate line into one unit diode to set its gate.
XM35 vbp_out vbn vsn vss sg13_lv_nmos w=1u l=8u               ; one finger of XM34, 1.43 uA at tt
XM36 vbp_out vbp_out vdd vdd sg13_lv_pmos w=2u l=2u           ; unit diode at half density

* TRACKING
* XM37 is one unit of M7 with about M7's drain voltage at 0.3 V out, and its current
* is handed on to MT1's low-density mirror, so MT2 carries a quarter of M6's current
* while MT1 stays saturated at 1.08 V.
XM37 track_sense vbp_out vdd vdd sg13_lv_pmos w=2u l=2u       ; one unit of M7
XM38 sense_low track_sense vss vss sg13_lv_nmos w=2u l=8u ng=2
XM38C track_sense track_sense sense_low vss sg13_lv_nmos w=16u l=1u ng=4
XM39 gate_low track_sense vss vss sg13_lv_nmos w=2u l=8u ng=2
XM39C track_gate track_sense gate_low vss sg13_lv_nmos w=16u l=1u ng=4
XM40 track_gate track_gate vdd vdd sg13_lv_pmos w=16u l=4u ng=8
XMT1 vtrack track_gate vdd vdd sg13_lv_pmos w=64u l=4u ng=32  ; 4 x XM40
XMT3 vtrack vtrack mt2 vss sg13_lv_nmos w=5.2u l=2u ; same L as Rz1 and Rz2, about 33 mV of MT1 margin at slow_hot
XMT2 mt2_low mt2 vss vss sg13_lv_nmos w=1u l=1u ; quarter of M6
XMT2C mt2 mt2 mt2_low vss sg13_lv_nmos w=10u l=0.5u ng=2 ; quarter of M6C

* RESET PHASES
* rst_in is squared up by XS1 and XS2 first, so that the skew below does not
* depend on its edge rate. rst is then two inverters, rst_b an always-on
* transmission gate and one inverter. The gate is small so that rst_b crosses
* vdd/2 a few tens of ps after rst at every corner: the tgates' NMOS dummies on
* rst_b take back the reset switch's charge only once it is open, so a late
* rst_b leaves no dark level and an early one does. XLN and XLP copy the OTA's
* load on rst_b (XMSU, XMSD) onto rst, so both outputs drive the same gates.
XS1N sharp_b rst_in vss vss sg13_lv_nmos w=0.5u l=0.13u
XS1P sharp_b rst_in vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2N sharp sharp_b vss vss sg13_lv_nmos w=1.5u l=0.13u
XS2P sharp sharp_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XI1N rst_in_b sharp vss vss sg13_lv_nmos w=0.7u l=0.13u
XI1P rst_in_b sharp vdd vdd sg13_lv_pmos w=1.4u l=0.13u
XI2N rst rst_in_b vss vss sg13_lv_nmos w=2u l=0.13u
XI2P rst rst_in_b vdd vdd sg13_lv_pmos w=4u l=0.13u
XPN sharp vdd rst_pass vss sg13_lv_nmos w=0.4u l=0.13u
XPP sharp vss rst_pass vdd sg13_lv_pmos w=0.8u l=0.13u
XI3N rst_b rst_pass vss vss sg13_lv_nmos w=2u l=0.13u
XI3P rst_b rst_pass vdd vdd sg13_lv_pmos w=4u l=0.13u
XLN vss rst vss vss sg13_lv_nmos w=0.15u l=4u ; as XMSD
XLP vdd rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as XMSU

* VCM DECOUPLING
XCVCM vcm vss cap_cmim w=25.7u l=25.7u ; 1 pF

.ends local_bias
