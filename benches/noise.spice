input-referred noise from .noise in reset and in amplify

.include ../cells/column.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Vrst rst_source 0 {vdd}
Rrst rst_source rst_in 100

* PIXEL AS ITS OUTPUT IMPEDANCE
* the bench pixel's own noise is not the column's, so the column line is driven
* through a noiseless resistor near the follower's 1/gm, with its wire load
Vline line_source 0 0.72 ac 1
Rline line_source pix 5k noisy=0
Cline pix 0 1.5p

* COLUMN AS CORE AND NETWORK, ADC LOAD
* vinject, in series with the OTA's inp, measures the amplify noise gain
Xcore vdd 0 vcm rst_in inp_ota inn out rst rst_b core
Vinject inp inp_ota dc 0 ac 0
Xnetwork vdd 0 pix vcm inp inn out rst rst_b network
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor

* DC POINT IN AMPLIFY
* inductors hold inn and inp where reset left them and open above a millihertz
Lhold out inn 1T
Lhold_inp vcm inp 1T

.include noise_runs.inc
.end
