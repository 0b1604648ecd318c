* the noise bench's runs, shared with its known-answer test

* FROZEN PART
* When the switches open, the charge left on inn puts Gn (v(inp) - v(inn)) + v(out)
* on the output, Gn being the amplify noise gain. Referred to the input by G that is
* held + a (v(inp) - v(inn)), with held = (v(inp) + v(out) - v(inn)) / G and
* a = (Gn - 1) / G. One run of frozen keeps the parts' correlation, and Efrozen's
* gain is set to a once Gn is measured.
Eswitch switch_drop 0 out inn 1
Eheld held_sum switch_drop inp 0 1
Ereferred held 0 held_sum 0 {1 / column_gain}
Efrozen frozen held inp inn 1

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

* AMPLIFY: NOISE GAIN
* vinject sits in series with the OTA's inp. Its gain to the output over the column
* line's is Gn / G, in which the loop's own gain error cancels.
alter vrst dc = 0
op
let noise_temp_c = v(temperature)
echo noise_temp_c = $&noise_temp_c
alter vline acmag = 1
alter vinject acmag = 0
ac lin 1 100k 100k
let signal_gain = mag(v(out) / v(pix))
set signal_gain = "$&signal_gain"
alter vline acmag = 0
alter vinject acmag = 1
ac lin 1 100k 100k
let noise_gain_ratio = mag(v(out)) / $signal_gain
let frozen_gain = noise_gain_ratio - 1 / column_gain
echo noise_gain_ratio = $&noise_gain_ratio
alter efrozen gain = $&frozen_gain
alter vline acmag = 1
alter vinject acmag = 0

* AMPLIFY: NOISE
* The sweeps end at 100 GHz, where the switches' kT/C has converged. Above it the
* MIM model's 55 mOhm series resistor makes every node's noise white, so the sum
* adds each spectrum's 1/f^2 tail from its last point instead.
* Each noise run ends in its integrated plot, just after its spectrum's.
noise v(out) vline dec 20 1 100g
setplot previous
wrdata noise_amplify.txt onoise_spectrum

* RESET: SWITCHES ON
alter vrst dc = $&supply
noise v(inn,inp) vline dec 20 1 100g
setplot previous
wrdata noise_reset.txt onoise_spectrum
noise v(held) vline dec 20 1 100g
setplot previous
wrdata noise_held.txt onoise_spectrum
noise v(frozen) vline dec 20 1 100g
setplot previous
wrdata noise_frozen.txt onoise_spectrum
.endc
