bank bias start-up from a supply ramp, 64 columns

.include @header@
.include @netlist@

* RAMP
.param tramp=@tramp@
.csparam settled = {@settled@}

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
* a bank of one on a steady supply whose vbp starts at 0.3 V, so its bias starts in
* the running state whatever the start-up circuit does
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
let largest = stop / 1000
* The transient starts from uic. The operating point of 64 columns at 0 V fails its
* gmin and source stepping and costs about a third of the run; with uic every node
* starts at 0 V, as the ramping supply does, and reference_vbp at its initial value.
tran $&largest $&stop 0 $&largest uic

* TAIL CURRENTS AND VTRACK
* enkolo.startup reads them 5 us after the crossing and once settled
let tail_first = @tail_first@
let tail_last = @tail_last@
let tail_reference = @tail_reference@
let vtrack_first = v(vtrack_@first@)
let vtrack_last = v(vtrack_@last@)
let vtrack_reference = v(reference_vtrack)
let stack_margin = v(vdd) - v(vtrack_@first@) - @stack_vdss@
set wr_singlescale
set wr_vecnames
wrdata bank_startup_wave.txt tail_first tail_last tail_reference vtrack_first vtrack_last vtrack_reference stack_margin v(vdd) v(vbp) v(vbpc) v(vbn)
.endc
.end
