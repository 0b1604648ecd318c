bank bias start-up from a supply ramp, 64 columns

.include @header@
.include @netlist@

* RAMP AND READING TIMES
* vdd crosses 1.08 V at tramp x 1.08 / vdd; the bank is read 5 us later and
* once more 20 us after the ramp ends
.param tramp=@tramp@
.csparam crossing = {tramp * 1.08 / vdd}
.csparam reading = {tramp * 1.08 / vdd + 5u}
.csparam settled = {tramp + 20u}

* SUPPLIES
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vsteady vdd_steady 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100

* BANK
* every OTA sits in reset, its output on inn, with the ADC's 1 pF on its output
Xbank_bias vdd 0 vbp vbpc vbn 0 bank_bias
@columns@

* FORCED-START REFERENCE
* a bank of one on a steady supply, with vbp held low during its operating point,
* so its bias starts in the running state whatever the start-up circuit does
Xreference_bias vdd_steady 0 reference_vbp reference_vbpc reference_vbn 0 bank_bias
Xreference_local vdd_steady 0 reference_vbn 0 vcm vdd_steady reference_rst reference_rst_b
+ reference_vbp_out reference_vtrack local_bias
Xreference vdd_steady 0 vcm reference_out reference_out reference_rst reference_rst_b
+ reference_vbp reference_vbpc reference_vbp_out reference_vtrack ota
Xreference_adc reference_out 0 cap_cmim w=25.7u l=25.7u
.ic v(reference_vbp)=0.3

.control
set num_threads=1
save v(vdd) v(vbp) v(vbpc) v(vbn) v(vtrack_@first@) v(vtrack_@last@) v(reference_vtrack) @saves@
let stop = settled + 0.5e-6
let largest = stop / 2000
tran $&largest $&stop 0 $&largest

* TAIL CURRENTS AND VTRACK
let tail_first = @tail_first@
let tail_last = @tail_last@
let tail_reference = @tail_reference@
set wr_singlescale
set wr_vecnames
wrdata bank_startup_wave.txt v(vdd) v(vbp) v(vbpc) v(vbn) tail_first tail_last v(vtrack_@first@) v(vtrack_@last@)
meas tran supply_at_reading find v(vdd) at=$&reading
meas tran tail_forced find tail_reference at=$&settled
meas tran vtrack_forced find v(reference_vtrack) at=$&settled
meas tran first_tail_reading find tail_first at=$&reading
meas tran first_tail_settled find tail_first at=$&settled
meas tran first_vtrack_reading find v(vtrack_@first@) at=$&reading
meas tran first_vtrack_settled find v(vtrack_@first@) at=$&settled
meas tran last_tail_reading find tail_last at=$&reading
meas tran last_tail_settled find tail_last at=$&settled
meas tran last_vtrack_reading find v(vtrack_@last@) at=$&reading
meas tran last_vtrack_settled find v(vtrack_@last@) at=$&settled

* TRACKING-STACK MARGIN
let stack_margin = v(vdd) - v(vtrack_@first@) - @stack_vdss@
meas tran stack_margin_v find stack_margin at=$&settled

* ERRORS
* each column against its own settled value and the settled value against the
* forced-start reference; the worst of the eight is the figure
let first_tail_error_pct = abs(first_tail_reading / first_tail_settled - 1) * 100
let first_vtrack_error_pct = abs(first_vtrack_reading / first_vtrack_settled - 1) * 100
let last_tail_error_pct = abs(last_tail_reading / last_tail_settled - 1) * 100
let last_vtrack_error_pct = abs(last_vtrack_reading / last_vtrack_settled - 1) * 100
let first_tail_mismatch_pct = abs(first_tail_settled / tail_forced - 1) * 100
let first_vtrack_mismatch_pct = abs(first_vtrack_settled / vtrack_forced - 1) * 100
let last_tail_mismatch_pct = abs(last_tail_settled / tail_forced - 1) * 100
let last_vtrack_mismatch_pct = abs(last_vtrack_settled / vtrack_forced - 1) * 100
let errors = vector(8)
let errors[0] = first_tail_error_pct
let errors[1] = first_vtrack_error_pct
let errors[2] = last_tail_error_pct
let errors[3] = last_vtrack_error_pct
let errors[4] = first_tail_mismatch_pct
let errors[5] = first_vtrack_mismatch_pct
let errors[6] = last_tail_mismatch_pct
let errors[7] = last_vtrack_mismatch_pct
let bias_error_pct = vecmax(errors)
let tail_settled_ua = first_tail_settled * 1e6
echo tail_settled_ua = $&tail_settled_ua
echo first_tail_error_pct = $&first_tail_error_pct
echo first_vtrack_error_pct = $&first_vtrack_error_pct
echo last_tail_error_pct = $&last_tail_error_pct
echo last_vtrack_error_pct = $&last_vtrack_error_pct
echo tail_mismatch_pct = $&first_tail_mismatch_pct
echo bias_error_pct = $&bias_error_pct
.endc
.end
