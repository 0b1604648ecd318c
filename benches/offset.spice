input-referred offset of a dark cycle

.include ../cells/column.spice
.include pixel.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Ibn vdd_pixel vbn 15u

* PHASES
* one dark cycle, read 500 ns after rst falls
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
Rrst rst_source rst_in 100
Vfd fd_source 0 {fd_reset}

* COLUMN, PIXEL AND ADC LOAD
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xcolumn vdd 0 pix vcm rst_in out column
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor

.control
set num_threads=1
save v(out) v(vcm)
tran 0.5n 1.5u 0 2n
meas tran read find v(out) at=1.5u
meas tran reference find v(vcm) at=1.5u
let offset_mv = (read - reference) / 4 * 1e3

* a stuck output has no spread, so a dark level more than 100 mV from vcm gives
* no figure rather than a small sigma
if abs(read - reference) < 0.1
  echo offset_mv = $&offset_mv
else
  echo dark output out of range, no offset figure
end
.endc
.end
