large step of the core with M6 cut off, loop open at inn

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
Vrst rst_in 0 0

* COLUMN IN AMPLIFY
* inn starts where the output sat at 0.3 V and falls by the share of a
* full-scale pixel step that reaches it
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xnetwork vdd 0 pix vcm inp inn out rst rst_b network
Xcore vdd 0 vcm rst_in inp inn out rst rst_b core
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor
Vinn inn 0 pwl(0 @inn@ 10n @inn@ 10.2n {@inn@ - 0.12})
Vinp inp 0 @inp@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1u method=gear
save v(out) v(@n1@) @pull_saves@
tran 0.05n 150n 0 0.05n
let n1 = v(@n1@)
let output = v(out)
let pull = @pull@
wrdata model_step.txt output n1 pull
.endc
.end
