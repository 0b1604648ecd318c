dark level against rst to rst_b skew, one column of the bank's leaves

.include ../cells/column.spice
.include pixel.spice

* COLUMN WITH RST_B FROM THE BENCH
* local_bias makes rst as in the bank; its own rst_b is left unloaded and the
* network and OTA take rst_b from the bench instead
.subckt forced_column vdd vss pix vcm rst_in rst_b out
Xbank_bias vdd vss vbp vbpc vbn vss bank_bias
Xlocal_bias vdd vss vbn vss vcm rst_in rst rst_b_local vbp_out vtrack local_bias
Xota vdd vss inp inn out rst rst_b vbp vbpc vbp_out vtrack ota
Xnetwork vdd vss pix vcm inp inn out rst rst_b network
.ends forced_column

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Vfd fd_source 0 {fd_reset}

* PHASES
* rst_in falls at 1 us. A first run finds when local_bias's rst falls, and the
* three rst_b sources are then moved to cross vdd/2 at that time, 0.25 ns before
* and 0.25 ns after it, each rising in 0.1 ns like local_bias's own rst_b.
Vrst rst_source 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
Rrst rst_source rst_in 100
Vrstb_early rst_b_early 0 PWL(0 0 1.0011u 0 1.0012u {vdd})
Vrstb rst_b 0 PWL(0 0 1.0013u 0 1.0014u {vdd})
Vrstb_late rst_b_late 0 PWL(0 0 1.0016u 0 1.0017u {vdd})

* THREE COLUMNS, EACH WITH ITS DARK PIXEL AND ADC LOAD
Ibn_early vdd_pixel vbn_early 15u
Xpixel_early vdd_pixel 0 fd_source pix_early vbn_early pixel
Xearly vdd 0 pix_early vcm rst_in rst_b_early out_early forced_column
Xadc_early out_early 0 cap_cmim w=25.7u l=25.7u
Ibn vdd_pixel vbn 15u
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xaligned vdd 0 pix vcm rst_in rst_b out forced_column
Xadc out 0 cap_cmim w=25.7u l=25.7u
Ibn_late vdd_pixel vbn_late 15u
Xpixel_late vdd_pixel 0 fd_source pix_late vbn_late pixel
Xlate vdd 0 pix_late vcm rst_in rst_b_late out_late forced_column
Xadc_late out_late 0 cap_cmim w=25.7u l=25.7u

.csparam half = {vdd / 2}

.control
set num_threads=1
save v(out_early) v(out) v(out_late) v(vcm) v(rst_b_early) v(rst_b) v(rst_b_late)
+ v(xearly.rst) v(xaligned.rst) v(xlate.rst)
tran 10p 1.01u 0 0.5n

* RST_B ALIGNED TO THIS CORNER'S RST
meas tran rst_first when v(xaligned.rst)=$&half fall=1
let vdd_level = $&half * 2
let start = rst_first - 0.3n
let stop = rst_first - 0.2n
set early_start = $&start
set early_stop = $&stop
let start = rst_first - 0.05n
let stop = rst_first + 0.05n
set aligned_start = $&start
set aligned_stop = $&stop
let start = rst_first + 0.2n
let stop = rst_first + 0.3n
set late_start = $&start
set late_stop = $&stop
set level = $&vdd_level
alter @vrstb_early[pwl] = [ 0 0 $early_start 0 $early_stop $level ]
alter @vrstb[pwl] = [ 0 0 $aligned_start 0 $aligned_stop $level ]
alter @vrstb_late[pwl] = [ 0 0 $late_start 0 $late_stop $level ]
tran 10p 1.6u 0 0.5n

* SKEW OF EACH COLUMN, RST_B RISE LESS RST FALL
meas tran rst_early when v(xearly.rst)=$&half fall=1
meas tran rst_aligned when v(xaligned.rst)=$&half fall=1
meas tran rst_late when v(xlate.rst)=$&half fall=1
meas tran rst_b_early_rise when v(rst_b_early)=$&half rise=1
meas tran rst_b_aligned_rise when v(rst_b)=$&half rise=1
meas tran rst_b_late_rise when v(rst_b_late)=$&half rise=1
let skew_early_ns = (rst_b_early_rise - rst_early) * 1e9
let skew_aligned_ns = (rst_b_aligned_rise - rst_aligned) * 1e9
let skew_late_ns = (rst_b_late_rise - rst_late) * 1e9

* DARK LEVELS, 500 NS AFTER RST FALLS
let reading = rst_aligned + 500n
meas tran early find v(out_early) at=$&reading
meas tran aligned find v(out) at=$&reading
meas tran late find v(out_late) at=$&reading
meas tran reference find v(vcm) at=$&reading
let dark_early_mv = (early - reference) * 1e3
let dark_aligned_mv = (aligned - reference) * 1e3
let dark_late_mv = (late - reference) * 1e3
let skew_slope_mv_per_ns = (late - early) * 1e3 / (skew_late_ns - skew_early_ns)
let early_slope_mv_per_ns = (aligned - early) * 1e3 / (skew_aligned_ns - skew_early_ns)
let late_slope_mv_per_ns = (late - aligned) * 1e3 / (skew_late_ns - skew_aligned_ns)
echo skew_early_ns = $&skew_early_ns
echo skew_aligned_ns = $&skew_aligned_ns
echo skew_late_ns = $&skew_late_ns
echo dark_early_mv = $&dark_early_mv
echo dark_aligned_mv = $&dark_aligned_mv
echo dark_late_mv = $&dark_late_mv
echo skew_slope_mv_per_ns = $&skew_slope_mv_per_ns
echo early_slope_mv_per_ns = $&early_slope_mv_per_ns
echo late_slope_mv_per_ns = $&late_slope_mv_per_ns
.endc
.end
