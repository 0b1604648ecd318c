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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* AMPLIFY, OUTPUT AT 0.30
alter vshift dc = 0
op
let output_v = v(out)
echo output_amplify_030_v = $&output_v
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1k 10g
let v_driver = v(ota_out)
let v_load = v(out)
wrdata loop_amplify_030_v.txt v_driver v_load
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
let i_load = i(vprobe)
wrdata loop_amplify_030_i.txt i_load

* AMPLIFY, OUTPUT AT 0.60
alter vshift dc = 0.3
op
let output_v = v(out)
echo output_amplify_060_v = $&output_v
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1k 10g
let v_driver = v(ota_out)
let v_load = v(out)
wrdata loop_amplify_060_v.txt v_driver v_load
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
let i_load = i(vprobe)
wrdata loop_amplify_060_i.txt i_load

* AMPLIFY, OUTPUT AT 0.90
alter vshift dc = 0.6
op
let output_v = v(out)
echo output_amplify_090_v = $&output_v
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1k 10g
let v_driver = v(ota_out)
let v_load = v(out)
wrdata loop_amplify_090_v.txt v_driver v_load
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
let i_load = i(vprobe)
wrdata loop_amplify_090_i.txt i_load

* RESET
alter vshift dc = 0
alter vrst dc = $&supply
op
let output_v = v(out)
echo output_reset_v = $&output_v
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1k 10g
let v_driver = v(ota_out)
let v_load = v(out)
wrdata loop_reset_v.txt v_driver v_load
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 10g
let i_load = i(vprobe)
wrdata loop_reset_i.txt i_load
.endc
.end
