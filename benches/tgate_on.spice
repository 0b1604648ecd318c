on-resistance of the closed tgate between a and b

* SUPPLIES AND PHASES
* clk asserted, clk_b low, and 1 mV across the switch around vcm
Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vclk_b clk_b 0 0
Va a 0 {vcm + 0.5m}
Vb b 0 {vcm - 0.5m}

Xdut a b clk clk_b vdd 0 tgate

.control
set num_threads=1
op
let on_resistance_ohm = 1m / abs(i(vb))
echo on_resistance_ohm = $&on_resistance_ohm
.endc
.end
