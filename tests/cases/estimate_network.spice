gain deck with four sampling units and one feedback unit
.subckt network vdd vss pix vcm inp inn out rst rst_b
XCS1 inn pix cap_cmim w=11.495u l=11.495u
XCS2 inn pix cap_cmim w=11.495u l=11.495u
XCS3 inn pix cap_cmim w=11.495u l=11.495u
XCS4 inn pix cap_cmim w=11.495u l=11.495u
XCF inn out cap_cmim w=11.495u l=11.495u
XSRST out inn rst rst_b vdd vss tgate
XCP1 inp vss cap_cmim w=11.495u l=11.495u
XCP2 inp vss cap_cmim w=20u l=20u
Cinn inn vss 5f
.ends network
Xadc out 0 cap_cmim w=25.7u l=25.7u
