closed-loop gain from a dark and a full-scale cycle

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
* two cycles of 1 us reset and 3 us amplify: dark, then full scale
Vrst rst_source 0 PULSE({vdd} 0 1u 2n 2n 2.998u 4u)
Rrst rst_source rst_in 100
Vfd fd_source 0 PWL(0 {fd_reset} 5.01u {fd_reset} 5.03u {fd_reset-step/sf_gain})

* COLUMN, PIXEL AND ADC LOAD
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xcolumn vdd 0 pix vcm rst_in out column
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor

.control
set num_threads=1
option reltol=1e-5 vntol=1u method=gear
save v(out) v(pix)
tran 0.5n 8u 0 2n
meas tran dark find v(out) at=4u
meas tran bright find v(out) at=8u
meas tran dark_reset find v(pix) at=0.995u
meas tran dark_signal find v(pix) at=4u
meas tran bright_reset find v(pix) at=4.995u
meas tran bright_signal find v(pix) at=8u
let pixel_step_v = (bright_reset - bright_signal) - (dark_reset - dark_signal)
let gain = (bright - dark) / pixel_step_v
echo pixel_step_v = $&pixel_step_v
echo gain = $&gain
.endc
.end
