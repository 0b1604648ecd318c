.include tgate.spice
.param gain=4

.subckt probed vdd vss a b
* Vnot a comment is not an element
XM1 a b vss vss sg13_lv_nmos w=1u l=1u ; Vnot behind the semicolon
Vprobe a a_probe 0
Rwire a_probe b 3
Cwire b vss 5f
Egain out 0 a b
+ {gain}
Sbreak a b ctrl 0 switch_model
.ends probed

Iload vdd 0 1u
Tdelay a 0 b 0 z0=50 td=1n
Xkit vdd 0 vdd 0 probed
Adelay [a] [b] buffer
Bsum c 0 v=v(a)+v(b)
