column readout sequence through reset, sample and amplify

.include ../cells/column.spice
.include pixel.spice

* CYCLES
* each cycle is 1 us of reset and 1 us of amplify; the pixel's transfer edge
* starts 10 ns after rst falls and its reset edge 50 ns into the next cycle
* column-line steps: 0.15, 0, 0.075, 0.15, 0.03, 0.5 (over-range), 0
.param s1=0.15 s2=0 s3=0.075 s4=0.15 s5=0.03 s6=0.5 s7=0
.param d1={s1/sf_gain} d2={s2/sf_gain} d3={s3/sf_gain} d4={s4/sf_gain}
.param d5={s5/sf_gain} d6={s6/sf_gain} d7={s7/sf_gain}

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Ibn vdd_pixel vbn 15u

* PHASES
Vrst rst_source 0 PULSE({vdd} 0 1u 2n 2n 998n 2u)
Rrst rst_source rst_in 100
Vfd fd_source 0 PWL(
+ 0 {fd_reset}
+ 1.01u {fd_reset} 1.03u {fd_reset-d1} 2.05u {fd_reset-d1} 2.07u {fd_reset}
+ 3.01u {fd_reset} 3.03u {fd_reset-d2} 4.05u {fd_reset-d2} 4.07u {fd_reset}
+ 5.01u {fd_reset} 5.03u {fd_reset-d3} 6.05u {fd_reset-d3} 6.07u {fd_reset}
+ 7.01u {fd_reset} 7.03u {fd_reset-d4} 8.05u {fd_reset-d4} 8.07u {fd_reset}
+ 9.01u {fd_reset} 9.03u {fd_reset-d5} 10.05u {fd_reset-d5} 10.07u {fd_reset}
+ 11.01u {fd_reset} 11.03u {fd_reset-d6} 12.05u {fd_reset-d6} 12.07u {fd_reset}
+ 13.01u {fd_reset} 13.03u {fd_reset-d7} 14.05u {fd_reset-d7} 14.07u {fd_reset} )

* COLUMN, PIXEL AND ADC LOAD
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xcolumn vdd 0 pix vcm rst_in out column
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor

.control
set num_threads=1
save v(out) v(pix)
tran 0.5n 14u 0 1n

* READS, 500 NS AFTER RST FALLS
meas tran read_1 find v(out) at=1.5u
meas tran read_2 find v(out) at=3.5u
meas tran read_3 find v(out) at=5.5u
meas tran read_4 find v(out) at=7.5u
meas tran read_5 find v(out) at=9.5u
meas tran read_6 find v(out) at=11.5u
meas tran read_7 find v(out) at=13.5u

* COLUMN-LINE STEPS
meas tran reset_1 find v(pix) at=0.995u
meas tran reset_2 find v(pix) at=2.995u
meas tran reset_3 find v(pix) at=4.995u
meas tran reset_4 find v(pix) at=6.995u
meas tran reset_5 find v(pix) at=8.995u
meas tran reset_6 find v(pix) at=10.995u
meas tran reset_7 find v(pix) at=12.995u
meas tran signal_1 find v(pix) at=1.5u
meas tran signal_2 find v(pix) at=3.5u
meas tran signal_3 find v(pix) at=5.5u
meas tran signal_4 find v(pix) at=7.5u
meas tran signal_5 find v(pix) at=9.5u
meas tran signal_6 find v(pix) at=11.5u
meas tran signal_7 find v(pix) at=13.5u
let step_1 = reset_1 - signal_1
let step_2 = reset_2 - signal_2
let step_3 = reset_3 - signal_3
let step_4 = reset_4 - signal_4
let step_5 = reset_5 - signal_5
let step_6 = reset_6 - signal_6
let step_7 = reset_7 - signal_7
echo step_1 = $&step_1
echo step_2 = $&step_2
echo step_3 = $&step_3
echo step_4 = $&step_4
echo step_5 = $&step_5
echo step_6 = $&step_6
echo step_7 = $&step_7
.endc
.end
