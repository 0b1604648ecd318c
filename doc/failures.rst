Design failures
===============

Each failure met while designing the column, with its cause and fix.

Cutting the tail in reset moved the output
------------------------------------------

The first OTA cut its tail current to a sixth while rst was high, to slow the
unity-feedback reset loop down. In the column the output then moved by -88 mV
at tt (-57 mV at slow, -115 mV at fast) when rst fell, with no pixel step.
Two effects added up. When the tail current returned, the pair's source moved
up by 70 to 80 mV and pushed charge from the inn-side gate onto inn. And in
reset the mirror diode's voltage fell by 130 to 160 mV while n1 stayed at the
driver's VGS, so the offset stored in reset was not the offset in amplify.

We keep the tail constant and slow the reset loop with a second Miller branch
(Cc2 with its own tracked Rz2) that is switched in only while rst is high.
Amplify keeps the planned compensation. The shift with no pixel step is now
below 0.05 mV apart from the switch's own charge.

Gate leakage drifted the output through Cf
------------------------------------------

At the fast corner (85 C) the tgate's NMOS dummy on inn, which is on during
amplify, leaks about 0.2 nA through its gate, and the inn-side pair gates
another 0.07 nA. That current can only flow through Cf, so the output drifted
by -1.5 mV/us, and the settling figure (the output at 500 ns against the output
3 us after rst falls) read 3.9 mV against 0.6 mV. At tt the drift was
-0.19 mV/us.

inp is now sampled through a copy of S_rst onto a copy of Cs + Cf instead of
being tied to vcm. Both inputs then take the same leakage and the same switch
charge, and inn follows inp without any charge passing through Cf. The
settling figure at fast fell to 0.02 mV.

The amplify-state noise run counted leakage noise without bound
----------------------------------------------------------------

In amplify inn and inp float, so .noise shows the gate current's shot noise
integrating on them as a 1/f^2 spectrum, and the first noise sum read 554 uV.
In a real readout that integration starts when rst falls and lasts 500 ns.
Below 1 / (2 pi 500 ns) the estimate now takes the reset spectrum with the
double sample's weighting, and the bench pixel is replaced by a noiseless
source impedance, because its own noise is not the column's.

Bench DC paths moved by the gate leakage
----------------------------------------

The loop bench first set the amplify DC point with 1 TOhm resistors. Tens of
picoamperes of gate current through them moved inn by volts. The DC loop is
now closed through 1 GH inductors, with a DC source setting the output level.
