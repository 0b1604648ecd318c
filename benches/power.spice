supply power of the column over one readout cycle

.include ../cells/column.spice
.include pixel.spice

.param step=0.15

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Ibn vdd_pixel vbn 15u

* PHASES
* a first cycle to leave power-up behind, then the measured one from 2 us to 4 us
Vrst rst_source 0 PULSE({vdd} 0 1u 2n 2n 998n 2u)
Rrst rst_source rst_in 100
Vfd fd_source 0 PWL(0 {fd_reset} 3.01u {fd_reset} 3.03u {fd_reset-step/sf_gain})

* COLUMN, PIXEL AND ADC LOAD
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xcolumn vdd 0 pix vcm rst_in out column
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor

.control
set num_threads=1
save i(vdd) v(vdd)
tran 0.5n 4u 0 2n
let supply_power = -i(vdd) * v(vdd)
meas tran average_power avg supply_power from=2u to=4u
let power_mw = average_power * 1e3
echo power_mw = $&power_mw
.endc
.end
