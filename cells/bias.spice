.subckt bias vdd vss vbp vbpc vbp_out vtrack

* MULTIPLIER
* Both PMOS branches are unit source and unit cascode stacks like the OTA tail, and the
* amplifier holds their drains at the same level near the tail drain, so the vdd
* dependence of the OTA's own stacks is copied into vbp and cancelled.
XM1 inner_a vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2          ; two units
XM2 drain_a vbpc inner_a vdd sg13_lv_pmos w=4u l=0.5u ng=2   ; two unit cascodes
XM3 inner_b vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2
XM4 drain_b vbpc inner_b vdd sg13_lv_pmos w=4u l=0.5u ng=2
XR1 drain_a tap_a vss rppd w=0.5u l=98u b=0                   ; lifts drain_a to about 0.72 V
XR2 tap_a gate_n vss rppd w=0.5u l=71u b=0
XM5 gate_n gate_n vss vss sg13_lv_nmos w=8u l=1u ng=8         ; 1u fingers, shared by every mirror
XR3 drain_b tap_b vss rppd w=0.5u l=98u b=0
XR4 tap_b bottom_b vss rppd w=0.5u l=71u b=0
XM6 bottom_b gate_n degen vss sg13_lv_nmos w=32u l=1u ng=32   ; K = 4
XR5 degen vss vss rppd w=0.5u l=19.3u b=0                     ; sets 5 uA per branch
XR6 drain_b drain_a vss rppd w=0.5u l=100u b=0                ; about 52k, see below

* AMPLIFIER
* XR6 lowers the multiplier's own gain, so the amplifier can run at 1.2 uA against a
* small vbp decoupling and still slew fast enough for the 1 us ramp.
XM7 mirror tap_b tail vss sg13_lv_nmos w=4u l=1u
XM8 vbp tap_a tail vss sg13_lv_nmos w=4u l=1u
XM9 mirror mirror vdd vdd sg13_lv_pmos w=0.4u l=2u           ; unit density, so no systematic offset
XM10 vbp mirror vdd vdd sg13_lv_pmos w=0.4u l=2u
XM11 tail gate_n vss vss sg13_lv_nmos w=2u l=1u ng=2
XM12 vdd vbp vdd vdd sg13_lv_pmos w=10u l=10u ng=2            ; 1.1 pF to vdd, the regulation loop's dominant pole

* CASCODE BIAS
* vbpc is a follower copy of cascode_ref, which sits one cascode VSG plus about 0.17 V
* below vdd. The reference is a stack of short PMOS devices because they keep the halo
* threshold, so the drop follows the L = 0.5u cascode across corners.
XM13 sense vbp vdd vdd sg13_lv_pmos w=0.4u l=2u               ; 0.2 unit
XM14 sense sense vss vss sg13_lv_nmos w=1u l=4u
XM15 sense vdd sense_filtered vss sg13_lv_nmos w=0.15u l=20u  ; about 700k
XC1 sense_filtered vss cap_cmim w=10u l=10u
XM16 stack_1 cascode_ref vdd vdd sg13_lv_pmos w=0.15u l=0.2u
XM17 stack_2 cascode_ref stack_1 vdd sg13_lv_pmos w=0.15u l=0.2u
XM18 stack_3 cascode_ref stack_2 vdd sg13_lv_pmos w=0.15u l=0.2u
XM19 stack_4 cascode_ref stack_3 vdd sg13_lv_pmos w=0.15u l=0.2u
XM20 stack_5 cascode_ref stack_4 vdd sg13_lv_pmos w=0.15u l=0.2u
XM21 cascode_ref cascode_ref stack_5 vdd sg13_lv_pmos w=0.15u l=0.2u
XM22 cascode_ref sense_filtered vss vss sg13_lv_nmos w=1u l=4u
XM23 follower_gate vbp vdd vdd sg13_lv_pmos w=0.3u l=6u
XM24 follower_gate follower_gate cascode_ref vss sg13_lv_nmos w=1u l=1u
XM25 vdd follower_gate vbpc vss sg13_lv_nmos w=10u l=1u ng=10 ; same 1u fingers as XM24
XM26 vbpc sense_filtered vss vss sg13_lv_nmos w=3u l=4u ng=3  ; 1.8 uA pull-down
XC2 follower_gate vdd cap_cmim w=20u l=20u
XC3 vbpc vss cap_cmim w=10u l=10u

* DRIVER LOAD BIAS
* M7 in the OTA runs at half the unit current density, so it is still saturated
* with 0.18 V across it (0.9 V out at slow). Half a unit current is mirrored into
* one unit diode to set its gate.
XM33 vbn_out vbp vdd vdd sg13_lv_pmos w=2u l=2u               ; one unit, 2.5 uA
XM34 vbn_out vbn_out vss vss sg13_lv_nmos w=2u l=8u ng=2      ; long to hold the ratio over drain voltage
XM35 vbp_out vbn_out vss vss sg13_lv_nmos w=1u l=8u           ; one finger of XM34, 1.25 uA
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
XMT3 vtrack vtrack mt2 vss sg13_lv_nmos w=4.5u l=2u ; same L as Rz1 and Rz2, low VGS for MT1 headroom
XMT2 mt2_low mt2 vss vss sg13_lv_nmos w=1u l=1u ; quarter of M6
XMT2C mt2 mt2 mt2_low vss sg13_lv_nmos w=10u l=0.5u ng=2 ; quarter of M6C

* START-UP
* XM31 only has to beat the weak pull-up, so the start-up lets go at about a third of
* the final current and the amplifier finishes the job.
XM30 start vss vdd vdd sg13_lv_pmos w=0.15u l=30u             ; 0.2 uA
XM31 start gate_n vss vss sg13_lv_nmos w=1u l=1u
XM32 vbp start vss vss sg13_lv_nmos w=1u l=4u                 ; long for low leakage at fast

.ends
