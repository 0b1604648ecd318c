column held in amplify with the output at 0.9 V, for the drift of its inputs

.include @header@
.include @netlist@
.include @root@/cells/column.spice
.include @root@/benches/pixel.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Ibn vdd_pixel vbn 15u
Vfd fd_source 0 {fd_reset}
Vrst rst_source 0 0
Rrst rst_source rst_in 100

* COLUMN IN AMPLIFY
* inn, inp and out start where the loop holds them with 0.9 V out, and are
* then left to the charge on their capacitors
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xnetwork vdd 0 pix vcm inp inn out rst rst_b network
Xcore vdd 0 vcm rst_in inp inn out rst rst_b core
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor
.ic v(out)=@out@ v(inn)=@inn@ v(inp)=@inp@

.control
set num_threads=1
option reltol=1e-5 vntol=1u method=gear
save v(out)
tran 1n 3u 0 5n
meas tran early find v(out) at=1u
meas tran late find v(out) at=3u
let drift_v_per_s = (late - early) / 2u
echo drift_v_per_s = $&drift_v_per_s
.endc
.end
