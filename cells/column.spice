.include tgate.spice

.subckt network vdd vss pix vcm inp inn out rst rst_b

* SAMPLING CAPACITOR
* Bottom plates (MINUS) face the driven nodes. The kit model carries no plate
* parasitic, but the extracted bottom-plate capacitance must stay off inn.
XCS1 inn pix cap_cmim w=11.495u l=11.495u ; 200 fF unit
XCS2 inn pix cap_cmim w=11.495u l=11.495u
XCS3 inn pix cap_cmim w=11.495u l=11.495u
XCS4 inn pix cap_cmim w=11.495u l=11.495u

* FEEDBACK CAPACITOR
XCF inn out cap_cmim w=11.495u l=11.495u

* RESET SWITCH
XSRST out inn rst rst_b vdd vss tgate

* REPLICA ON INP
* inp is sampled through a copy of S_rst onto a copy of Cs + Cf, so the switch's
* charge and the gate leakage into inn (0.3 nA at fast) reach both inputs alike
* and cancel instead of drifting the output through Cf
XSCM vcm inp rst rst_b vdd vss tgate
XCP1 inp vss cap_cmim w=11.495u l=11.495u
XCP2 inp vss cap_cmim w=11.495u l=11.495u
XCP3 inp vss cap_cmim w=11.495u l=11.495u
XCP4 inp vss cap_cmim w=11.495u l=11.495u
XCP5 inp vss cap_cmim w=11.495u l=11.495u

* WIRE LOAD
Cinn inn vss 5f ; estimated wire load
Cinp inp vss 5f ; estimated wire load
Cout out vss 5f ; estimated wire load

.ends network

.subckt column vdd vss pix vcm rst_in out
Xnetwork vdd vss pix vcm inp inn out rst rst_b network
Xcore vdd vss vcm rst_in inp inn out rst rst_b core
.ends column

.subckt bank_column vdd vss pix vcm rst_in out vbp vbpc vbn vsn
Xnetwork vdd vss pix vcm inp inn out rst rst_b network
Xlocal_bias vdd vss vbn vsn vcm rst_in rst rst_b vbp_out vtrack local_bias
Xota vdd vss inp inn out rst rst_b vbp vbpc vbp_out vtrack ota

* SUPPLY DECOUPLING
* The bank's current steps when rst falls and rings the bond wires. Without this the
* rails bounced 30 to 60 mV and each column froze a different part of it, a dark
* level spread of 15.5 mV along the bank at tt.
XMDECAP vss vdd vss vss sg13_lv_nmos w=50u l=10u ng=10 ; 6.3 pF at tt, 500 um2 of gate
.ends bank_column
