ideal column in reset and amplify, whose read noise is known
* The OTA is an ideal amplifier, each switch is 1 kOhm while rst is high, and the
* capacitors are ideal. In reset inn then follows inp, so the
* noise frozen at the output is v(out): the reset switch's kT/Cf, and the replica
* switch's noise on Cp through (1 + s R Ctot) / (1 + s R Cf).

.param vdd=1.2 vcm=0.3
.temp 27

* SUPPLY, PHASE AND COLUMN LINE
Vrst rst 0 {vdd}
Vcm vcm 0 {vcm}
Vline pix 0 0 ac 1

* NETWORK
Cs inn pix 0.8p
Cf inn out 0.2p
Cpar inn 0 0.1p
Cp inp 0 1p

* SWITCHES
* Each switch is the Norton form of a 1 kOhm resistor, its conductance and its
* noise current, both scaled by v(rst) / vdd, so it is a noisy 1 kOhm in reset and
* open in amplify. A switch element would not do, since ngspice's is open in .noise.
Rrst_noise rst_noise 0 1k
Vrst_noise rst_noise 0 0
Brst out inn I = v(rst) / {vdd} * (v(out, inn) / 1k + i(vrst_noise))
Rcm_noise cm_noise 0 1k
Vcm_noise cm_noise 0 0
Bcm vcm inp I = v(rst) / {vdd} * (v(vcm, inp) / 1k + i(vcm_noise))

* OTA
Vinject inp inp_ota dc 0 ac 0
Eota out 0 inp_ota inn 1e5

* DC POINT IN AMPLIFY
Lhold out inn 1T
Lhold_inp vcm inp 1T

.include ../../benches/noise_runs.inc
.end
