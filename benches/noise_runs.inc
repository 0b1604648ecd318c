* the noise bench's runs, shared with its known-answer test

* FROZEN PART
* (1 + 1/G) v(inp) - v(inn), what the opening switches leave on inp and inn referred to
* the input, from one run so that the two keep their correlation
Efrozen frozen inn_copy inp 0 {1 + 1/column_gain}
Einn_copy inn_copy 0 0 inn 1

* FIGURES THE SUM NEEDS
* the read is 500 ns after rst falls; the ADC's 1 pF is taken 10% low, its cap corner
.csparam supply = {vdd}
.csparam read_delay_s = 500n
.csparam adc_cap_f = 0.9p
.param column_gain = 4
.csparam column_gain = {column_gain}
Btemperature temperature 0 V=temper

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo read_delay_s = $&read_delay_s
echo adc_cap_f = $&adc_cap_f
echo column_gain = $&column_gain

* RESET: SWITCH ON
* each noise run leaves its spectrum in a plot of its own, noise1, noise3, noise5, noise7
op
let noise_temp_c = v(temperature)
echo noise_temp_c = $&noise_temp_c
noise v(inn,inp) vline dec 20 1 10g
setplot noise1
wrdata noise_reset.txt onoise_spectrum
noise v(inp) vline dec 20 1 10g
setplot noise3
wrdata noise_reference.txt onoise_spectrum
noise v(frozen) vline dec 20 1 10g
setplot noise5
wrdata noise_frozen.txt onoise_spectrum

* AMPLIFY
alter vrst dc = 0
noise v(out) vline dec 20 1 10g
setplot noise7
wrdata noise_amplify.txt onoise_spectrum
.endc
