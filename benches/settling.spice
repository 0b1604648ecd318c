settling of a full-scale step, 0.15 V on the column line, 0.6 V at the output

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
* rst falls at 1 us; the output is final 3 us later
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
Rrst rst_source rst_in 100
Vfd fd_source 0 PWL(0 {fd_reset} 1.01u {fd_reset} 1.03u {fd_reset-step/sf_gain})

* COLUMN, PIXEL AND ADC LOAD
* the column is written out as its network and core, so that probes of the
* core's inner nets reach an extracted core as well
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xnetwork vdd 0 pix vcm inp inn out rst rst_b network
Xcore vdd 0 vcm rst_in inp inn out rst rst_b core
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor

.control
set num_threads=1
option reltol=1e-5 vntol=1u method=gear
save v(out) v(xcore.xota.n1) v(xcore.vbp) v(xcore.vbpc) v(xcore.vtrack)

* FULL RUN, 0.5 NS STEP
tran 0.1n 4u 0 0.5n
meas tran final find v(out) at=4u
meas tran at_400 find v(out) at=1.4u
meas tran at_500 find v(out) at=1.5u
meas tran peak max v(out) from=1u to=4u
meas tran n1_min_v min v(xcore.xota.n1) from=1u to=4u
let error_400ns_mv = abs(at_400 - final) * 1e3
let error_500ns_mv = abs(at_500 - final) * 1e3
let overshoot_mv = (peak - final) * 1e3
meas tran start find v(out) at=0.999u
let output_step_v = final - start
echo output_step_v = $&output_step_v

* a column whose output never makes the 0.6 V step would read as settled, so the
* errors are printed only for a step within 10% of it
if output_step_v > 0.54 & output_step_v < 0.66
  echo error_400ns_mv = $&error_400ns_mv
  echo error_500ns_mv = $&error_500ns_mv
else
  echo output step out of range, no settling figure
end
echo overshoot_mv = $&overshoot_mv

* BIAS LINES DURING THE STEP
meas tran vbp_before find v(xcore.vbp) at=0.999u
meas tran vbp_high max v(xcore.vbp) from=1u to=4u
meas tran vbp_low min v(xcore.vbp) from=1u to=4u
meas tran vbpc_before find v(xcore.vbpc) at=0.999u
meas tran vbpc_high max v(xcore.vbpc) from=1u to=4u
meas tran vbpc_low min v(xcore.vbpc) from=1u to=4u
meas tran vtrack_before find v(xcore.vtrack) at=0.999u
meas tran vtrack_high max v(xcore.vtrack) from=1u to=4u
meas tran vtrack_low min v(xcore.vtrack) from=1u to=4u
let vbp_up = vbp_high - vbp_before
let vbp_down = vbp_before - vbp_low
let vbpc_up = vbpc_high - vbpc_before
let vbpc_down = vbpc_before - vbpc_low
let vtrack_up = vtrack_high - vtrack_before
let vtrack_down = vtrack_before - vtrack_low
let vbp_excursion_mv = (vbp_up + vbp_down + abs(vbp_up - vbp_down)) / 2 * 1e3
let vbpc_excursion_mv = (vbpc_up + vbpc_down + abs(vbpc_up - vbpc_down)) / 2 * 1e3
let vtrack_excursion_mv = (vtrack_up + vtrack_down + abs(vtrack_up - vtrack_down)) / 2 * 1e3
echo vbp_excursion_mv = $&vbp_excursion_mv
echo vbpc_excursion_mv = $&vbpc_excursion_mv
echo vtrack_excursion_mv = $&vtrack_excursion_mv
set coarse = $&error_500ns_mv

* SAME RUN, STEP HALVED
tran 0.1n 4u 0 0.25n
meas tran final_fine find v(out) at=4u
meas tran at_500_fine find v(out) at=1.5u
let step_check_uv = abs(abs(at_500_fine - final_fine) * 1e3 - $coarse) * 1e3
echo step_check_uv = $&step_check_uv
.endc
.end
