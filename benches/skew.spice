residual skew of the column's own reset phases and the dark level it leaves

.include ../cells/column.spice
.include pixel.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Vfd fd_source 0 {fd_reset}
Ibn vdd_pixel vbn 15u

* PHASES
* rst_in falls at 1 us; rst and rst_b are made inside the column
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
Rrst rst_source rst_in 100

* COLUMN, DARK PIXEL AND ADC LOAD
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xcolumn vdd 0 pix vcm rst_in out column
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor

.csparam half = {vdd / 2}

.control
set num_threads=1
save v(out) v(vcm) v(xcolumn.rst) v(xcolumn.rst_b)
tran 10p 1.6u 0 0.5n

* CROSSINGS OF VDD/2
meas tran rst_fall when v(xcolumn.rst)=$&half fall=1
meas tran rst_b_rise when v(xcolumn.rst_b)=$&half rise=1
let skew_ns = (rst_b_rise - rst_fall) * 1e9

* DARK LEVEL, 500 NS AFTER RST FALLS
let reading = rst_fall + 500n
meas tran out_read find v(out) at=$&reading
meas tran vcm_read find v(vcm) at=$&reading
let dark_mv = (out_read - vcm_read) * 1e3
echo skew_ns = $&skew_ns
echo dark_mv = $&dark_mv
.endc
.end
