first stage of the core with n1 held, for its large-signal current

.include @header@
.include @netlist@
@probe@

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrst rst_in 0 0

* CORE WITH N1 HELD
* the source on n1 takes the first stage's output current; out carries the ADC load
Xcore vdd 0 vcm rst_in inp inn out rst rst_b n1 @cell@
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor
Vinp inp 0 @inp@
Vinn inn 0 @inp@
Vhold n1 0 @n1@

* NULLING RESISTOR ALONE
* a copy of the Rz devices between n1 and the Miller capacitor, 1 mV across,
* its gate at the level of vtrack
Vrz_source rz_source 0 0
Vrz_drop rz_drain rz_source 1m
Vrz_gate rz_gate 0 @vtrack@
@rz_copy@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CURRENT AGAINST THE INPUT DIFFERENCE
dc vinn @low@ @high@ 1m
let stage = i(vhold)
wrdata model_stage_input.txt stage

* SINKING CURRENT AGAINST V(N1), INPUT FULLY UNBALANCED
alter vinn dc = @low@
dc vhold 0 @n1@ 5m
let stage = i(vhold)
wrdata model_stage_floor.txt stage

* NULLING RESISTOR AGAINST ITS SOURCE LEVEL
dc vrz_source 0 @n1_top@ 5m
let resistance = -1m / i(vrz_drop)
wrdata model_stage_rz.txt resistance
.endc
.end
