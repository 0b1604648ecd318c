bias start-up from a supply ramp

.include @header@
.include @netlist@
.include @root@/cells/column.spice
.include @root@/benches/pixel.spice

* RAMP AND READING TIMES
* vdd crosses 1.08 V at tramp x 1.08 / vdd; the reference is 100 us after the ramp ends
.param tramp=@tramp@
.csparam crossing = {tramp * 1.08 / vdd}
.csparam reading = {tramp * 1.08 / vdd + 5u}
.csparam settled = {tramp + 100u}

* SUPPLIES AND REFERENCES
* the column under test ramps; the reference column runs from a steady supply
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
Vsteady vdd_steady 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Ibn vdd_pixel vbn 15u
Vfd fd_source 0 {fd_reset}

* PHASES
* reset, so inn and inp are held; rst follows its own column's supply
Vrst rst_source 0 PWL(0 0 {tramp} {vdd})
Rrst rst_source rst_in 100
Rrst_steady vdd_steady rst_steady 100

* COLUMNS, PIXEL AND ADC LOADS
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xcolumn vdd 0 pix vcm rst_in out column
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor
Xreference vdd_steady 0 pix vcm rst_steady out_steady column
Xadc_steady out_steady 0 cap_cmim w=25.7u l=25.7u

* FORCED START
* the reference's mirror gate is held low during its operating point, which puts
* its bias in the running state whatever the start-up circuit does
.ic v(xreference.xcore.vbp)=0.3

* SOLVER
* 1 TOhm from every node to ground. Without it the run stopped on a timestep too
* small while the kick turns on during the ramp (slow MOS with best-case passives).
.option rshunt=1e12

.control
set num_threads=1
save v(xcolumn.xcore.vtrack) v(xreference.xcore.vtrack) v(vdd) @saves@
let stop = settled + 1e-6
let largest = stop / 2000
tran $&largest $&stop 0 $&largest

* TAIL CURRENT AND VTRACK
let tail = @tail@
let tail_reference = @tail_reference@
let vtrack = v(xcolumn.xcore.vtrack)
let vtrack_reference = v(xreference.xcore.vtrack)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdd) tail vtrack
meas tran supply_at_reading find v(vdd) at=$&reading
meas tran tail_reading find tail at=$&reading
meas tran tail_settled find tail at=$&settled
meas tran tail_forced find tail_reference at=$&settled
meas tran vtrack_reading find vtrack at=$&reading
meas tran vtrack_settled find vtrack at=$&settled
meas tran vtrack_forced find vtrack_reference at=$&settled

* TRACKING-STACK MARGIN
* what MT1 has across it beyond its saturation voltage, once settled
let stack_margin = v(vdd) - vtrack - @stack_vdss@
meas tran stack_margin_v find stack_margin at=$&settled

* ERRORS
* a column that never starts reads its own dead state at both times, so the
* settled values are also held to the forced-start reference
let tail_error_pct = abs(tail_reading / tail_settled - 1) * 100
let vtrack_error_pct = abs(vtrack_reading / vtrack_settled - 1) * 100
let tail_mismatch_pct = abs(tail_settled / tail_forced - 1) * 100
let vtrack_mismatch_pct = abs(vtrack_settled / vtrack_forced - 1) * 100
let final_mismatch_pct = (tail_mismatch_pct + vtrack_mismatch_pct + abs(tail_mismatch_pct - vtrack_mismatch_pct)) / 2
let reading_error_pct = (tail_error_pct + vtrack_error_pct + abs(tail_error_pct - vtrack_error_pct)) / 2
let bias_error_pct = (reading_error_pct + final_mismatch_pct + abs(reading_error_pct - final_mismatch_pct)) / 2
let tail_settled_ua = tail_settled * 1e6
echo tail_settled_ua = $&tail_settled_ua
echo tail_error_pct = $&tail_error_pct
echo vtrack_error_pct = $&vtrack_error_pct
echo final_mismatch_pct = $&final_mismatch_pct
echo bias_error_pct = $&bias_error_pct
.endc
.end
