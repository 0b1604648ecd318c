block runs of the core for the column's model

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

* COLUMN IN AMPLIFY, LOOP OPEN AT THE OTA INPUTS
* zero-volt sources carry the currents into each port; the core's inputs are
* driven through 1 F, and 1 GH paths set the DC point as in the loop bench
Xpixel vdd_pixel 0 fd_source pix_pixel vbn pixel
Vsense_pix pix_pixel pix dc 0
Xnetwork vdd 0 pix vcm inp_network inn_network out_network rst rst_b network
Vsense_inn_network inn_network inn dc 0
Vsense_inp inp_network inp dc 0
Vsense_inn inn inn_core dc 0
Vsense_inp_core inp inp_core dc 0
Xcore vdd 0 vcm rst_in inp_core inn_core out rst rst_b core
Vsense_out out out_network dc 0
Vsense_adc out out_adc dc 0
Xadc out_adc 0 cap_cmim w=25.7u l=25.7u ; 1 pF ADC sampling capacitor
Iinject 0 out dc 0 ac 0

* DRIVES AND DC PATHS
.csparam supply = {vdd}
Btemperature temperature 0 V=temper
Lhold out shifted 1G
Vshift shifted inn dc 0
Vdrive_inn drive_inn 0 dc 0 ac 0
Cdrive_inn drive_inn inn 1
Lhold_inp vcm inp 1G
Vdrive_inp drive_inp 0 dc 0 ac 0
Cdrive_inp drive_inp inp 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5 vntol=1u method=gear

@levels@

.endc
.end
