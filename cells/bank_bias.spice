.subckt bank_bias vdd vss vbp vbpc vbn vsn

* MULTIPLIER
* Both PMOS branches are unit source and unit cascode stacks like the OTA tail, so the
* vdd dependence of the OTA's own stacks is copied into vbp and cancelled. The copy
* holds only while the branch cascodes stay saturated as long as the tail's do, so
* the drains sit no more than 45 mV above the tail drain when hot, and below it when cold.
XM1 inner_a vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2          ; two units
XM2 drain_a vbpc inner_a vdd sg13_lv_pmos w=4u l=0.5u ng=2   ; two unit cascodes
XM3 inner_b vbp vdd vdd sg13_lv_pmos w=4u l=2u ng=2
XM4 drain_b vbpc inner_b vdd sg13_lv_pmos w=4u l=0.5u ng=2
XR1 drain_a tap_a vss rppd w=0.5u l=71u b=0                   ; drain_a near 0.65 V at tt, 0.73 V at ss and 85 C
XR2 tap_a gate_n vss rppd w=0.5u l=71u b=0
XM5 gate_n gate_n vss vss sg13_lv_nmos w=8u l=1u ng=8         ; 1u fingers, shared by every mirror
XR3 drain_b tap_b vss rppd w=0.5u l=71u b=0
XR4 tap_b bottom_b vss rppd w=0.5u l=71u b=0
XM6 bottom_b gate_n degen vss sg13_lv_nmos w=32u l=1u ng=32   ; K = 4
XR5 degen vss vss rppd w=0.5u l=19.3u b=0                     ; sets 5 uA per branch
XR6 drain_b drain_a vss rppd w=0.5u l=100u b=0                ; about 52k, lowers the multiplier's gain for a bank of one

* AMPLIFIER
* vbp of a full bank carries 48 pF of tail gates, the loop's dominant pole, so the
* amplifier runs at about 6 uA to keep the loop's time constant under 0.8 us there.
XM7 mirror tap_b tail vss sg13_lv_nmos w=4u l=1u
XM8 vbp tap_a tail vss sg13_lv_nmos w=4u l=1u
XM9 mirror mirror vdd vdd sg13_lv_pmos w=2.5u l=2u           ; unit density, so no systematic offset
XM10 vbp mirror vdd vdd sg13_lv_pmos w=2.5u l=2u
XM11 tail gate_n vss vss sg13_lv_nmos w=10u l=1u ng=10        ; 5.7 uA at tt
XM12 vdd vbp vdd vdd sg13_lv_pmos w=20u l=10u ng=4            ; 2.2 pF to vdd, the dominant pole in a bank of one

* BOOST
* While the multiplier runs below its current, XM8 takes the whole tail and XM7's
* share, copied by XM41, falls below the sink XM42. boost_sense then drops and XM43
* feeds a mirror that pulls vbp and vbpc down, while XM47 lifts the gate line. In a
* settled loop XM41 holds boost_sense near vdd and the boost carries no current.
XM41 boost_sense mirror vdd vdd sg13_lv_pmos w=2.5u l=2u      ; copy of XM9
XM42 boost_sense gate_n vss vss sg13_lv_nmos w=2u l=1u ng=2    ; 1.9 uA at tt, two thirds of XM7's share
XM43 boost boost_sense vdd vdd sg13_lv_pmos w=1u l=4u          ; 6 to 9 uA when on
XM44 boost boost vss vss sg13_lv_nmos w=1u l=1u
XM45 vbp boost vss vss sg13_lv_nmos w=4u l=1u ng=4             ; 28 to 43 uA, 48 pF slews about 0.7 V/us
XM46 vbpc boost vss vss sg13_lv_nmos w=4u l=1u ng=4
XM47 vbn boost_sense vdd vdd sg13_lv_pmos w=0.5u l=1u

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
XM26 vbpc sense_filtered vss vss sg13_lv_nmos w=3u l=4u ng=3  ; 2.1 uA pull-down at tt
XC2 follower_gate vdd cap_cmim w=10u l=10u                    ; small, so follower_gate falls with vbp at start-up
XC3 vbpc vss cap_cmim w=10u l=10u

* GATE LINE
* One unit current into an NMOS diode whose gate runs along the bank. Each column's
* local_bias mirrors it against vsn, a return that carries only the mirror currents,
* so the rails' drop does not reach the mirror's gate-source voltage.
XM33 vbn vbp vdd vdd sg13_lv_pmos w=2u l=2u                   ; one unit, about 2.9 uA at tt
XM34 vbn vbn vsn vss sg13_lv_nmos w=2u l=8u ng=2              ; long to hold the ratio over drain voltage

* START-UP
* XM30's current in the diode XM52 is mirrored 20 times into kicks on vbp and vbpc.
* vbpc must come down with vbp, because the multiplier's cascodes stay off until
* it does. The kick fades as XM51 takes XM30's current away, once a 0.2 unit on vbp
* carries about half its final current, whether or not the multiplier runs yet.
* XM31 lets go as well once the multiplier runs.
XM30 start vss vdd vdd sg13_lv_pmos w=0.15u l=6u              ; 1 uA at tt
XM52 start start vss vss sg13_lv_nmos w=0.5u l=4u
XM32 vbp start vss vss sg13_lv_nmos w=5u l=2u                 ; 20 to 25 uA, small for low leakage at fast
XM48 vbpc start vss vss sg13_lv_nmos w=5u l=2u                ; pulls vbpc down past the follower
XM31 start gate_n vss vss sg13_lv_nmos w=4u l=1u ng=4
XM49 release vbp vdd vdd sg13_lv_pmos w=0.4u l=2u             ; 0.2 unit, 0.66 uA at tt
XM50 release release vss vss sg13_lv_nmos w=1u l=2u
XM51 start release vss vss sg13_lv_nmos w=3u l=2u ng=3

.ends bank_bias
