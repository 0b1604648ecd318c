* the loop bench's four states, shared by the decks that break the loop at the OTA output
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
