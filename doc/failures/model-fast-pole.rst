The model stopped on a fitted second pole in the gigahertz
==========================================================

The planted fault that doubles the bias reference resistor must fail
model_thd. With the trim in place, its run of the model bench at tt exited
with "a pole at 1.75e+10 rad/s needs 182 steps a sample", so that corner gave
no value and the sign-off counted the fault as not caught, although slow
failed with −44.9 dB (``signoff run signoff/biquad.toml``, faults).

Cause
-----

The model fits each OTA's two poles exactly to its gain and phase at the
cutoff. At half current OTA1's phase there lies so close to that of one pole
that the fit put the second pole at 2.79 GHz. The THD record steps each pole
state explicitly, so a pole that fast asked for more steps a sample than the
record allows, although it adds 0.14° at the OTA's unity gain and shapes
nothing.

Fix
---

A second pole more than 100 times above the OTA's unity-gain frequency is
taken as following at once, as an OTA with no second pole already was. The
second poles of the filter as built lie at 9 MHz to 22 MHz at tt against a
GBW of 4 MHz to 16 MHz, far below that ratio, so the change leaves their
record as it was. Under the fault the model ran at tt
with −57.7 dB (``signoff sim signoff/biquad.toml model --corner tt`` on a
patched copy), and the fault is caught at slow.
