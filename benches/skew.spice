dark level against skew between rst and rst_b

.include ../cells/column.spice
.include pixel.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Vfd fd_source 0 {fd_reset}

* PHASES
* rst falls at 1 us; rst_b rises 0.25 ns early, on time, or 0.25 ns late
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
Rrst rst_source rst 100
Vrstb_early rstb_early_source 0 PWL(0 0 0.99975u 0 1.00175u {vdd})
Rrstb_early rstb_early_source rst_b_early 100
Vrstb rstb_source 0 PWL(0 0 1u 0 1.002u {vdd})
Rrstb rstb_source rst_b 100
Vrstb_late rstb_late_source 0 PWL(0 0 1.00025u 0 1.00225u {vdd})
Rrstb_late rstb_late_source rst_b_late 100

* THREE COLUMNS, EACH WITH ITS PIXEL AND ADC LOAD
Ibn_early vdd_pixel vbn_early 15u
Xpixel_early vdd_pixel 0 fd_source pix_early vbn_early pixel
Xearly vdd 0 pix_early vcm rst rst_b_early out_early column
Xadc_early out_early 0 cap_cmim w=25.7u l=25.7u
Ibn vdd_pixel vbn 15u
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xaligned vdd 0 pix vcm rst rst_b out column
Xadc out 0 cap_cmim w=25.7u l=25.7u
Ibn_late vdd_pixel vbn_late 15u
Xpixel_late vdd_pixel 0 fd_source pix_late vbn_late pixel
Xlate vdd 0 pix_late vcm rst rst_b_late out_late column
Xadc_late out_late 0 cap_cmim w=25.7u l=25.7u

.control
set num_threads=1
save v(out_early) v(out) v(out_late) v(vcm)
tran 0.1n 1.5u 0 0.5n
meas tran early find v(out_early) at=1.5u
meas tran aligned find v(out) at=1.5u
meas tran late find v(out_late) at=1.5u
meas tran reference find v(vcm) at=1.5u
let dark_early_mv = (early - reference) * 1e3
let dark_aligned_mv = (aligned - reference) * 1e3
let dark_late_mv = (late - reference) * 1e3
let skew_slope_mv_per_ns = (late - early) * 1e3 / 0.5
echo dark_early_mv = $&dark_early_mv
echo dark_aligned_mv = $&dark_aligned_mv
echo dark_late_mv = $&dark_late_mv
echo skew_slope_mv_per_ns = $&skew_slope_mv_per_ns
.endc
.end
