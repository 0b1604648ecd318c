loop gain at the OTA output by Tian's method, amplify and reset

.include ../cells/column.spice
.include pixel.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vpixel vdd_pixel 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 100
Ibn vdd_pixel vbn 15u
Vfd fd_source 0 {fd_reset}
Vrst rst_source 0 0
Rrst rst_source rst_in 100

* COLUMN WITH ITS LOOP BROKEN AT THE OTA OUTPUT
* the probe source and the injected current sit between the core and the
* network, so the whole feedback path through Cf (or S_rst) is in the loop
Xpixel vdd_pixel 0 fd_source pix vbn pixel
Xcore vdd 0 vcm rst_in inp inn ota_out rst rst_b core
Vprobe ota_out out dc 0 ac 1
Iprobe 0 ota_out dc 0 ac 0
Xnetwork vdd 0 pix vcm inp inn out rst rst_b network
Xadc out 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor

* DC POINT IN AMPLIFY
* inductors close the DC loop and open above a few hertz; vshift sets out - inn,
* so the output sits at 0.3, 0.6 or 0.9 V (inn at vcm)
.csparam supply = {vdd}
Lhold out shifted 1G
Vshift shifted inn dc 0
Lhold_inp vcm inp 1G

.include loop_runs.inc
.end
