.subckt tgate a b clk clk_b vdd vss

* SWITCH
XMN b clk a vss sg13_lv_nmos w=6u l=0.13u ng=2 ; under 500 Ohm at slow, shared drain on b
XMP b clk_b a vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 ; nearly off at vcm, kept small

* DUMMIES
* The NMOS dummy on b stays on while the switch is open, and its gate current
* leaks into b (about 0.2 nA at fast, 85 C). Keep it at half size, no larger.
XMNA a clk_b a vss sg13_lv_nmos w=3u l=0.13u ng=1
XMNB b clk_b b vss sg13_lv_nmos w=3u l=0.13u ng=1
XMPA a clk a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB b clk b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends tgate
