The filter can wake into a limit cycle in low-power mode
=========================================================

With Rc = 2.07 kΩ the closed filter had 73° to 93° of small-signal margin in
low-power mode, yet the wake testbench at tt (schematic) left it in a
sustained oscillation near 100 kHz. The virtual grounds swung ±0.2 V and the
first-stage nodes went from rail to rail. A slow ramp of the input CM to the
same point stayed quiet, so the state is a second, large-signal attractor.

Cause
-----

Two things feed it. The fixed Rc sits below 1/gm of the output leg in
low-power mode (about 3 kΩ), which puts the Miller zero in the right
half-plane. And the first stage collapses its CM on large differential
swings, because the CM diode and cross-coupled pair of n1 draw their current
in proportion to cosh of the swing, and the CM collapse turns off the output
NMOS. Both OTAs then slew, and the two-integrator loop sustains the swing.
At slow, low-power preset runs settled when the three off units of every
bank were removed, and with twelve CM error units they settled with the
inputs at vcm + 110 mV but not at vcm + 175 mV. Whether the trajectory is
caught depends on small changes, and it is caught more readily the closer x1
sits to the edge of the first stage's CM range.

Fix
---

A first fix, Rc at 3.5 kΩ and eight CM error units, settled rewake and preset
at tt and fast but left the slow corner in the limit cycle in low-power mode.

A kick test of one lossy integrator with its OTA (schematic, tt, low-power
bias) found the cause in Rc alone: with 14 kΩ the integrator recovered from a
saturated first stage, with 3.5 kΩ it rang at about 600 kHz. Full mode needs
about 3.5 kΩ for its margin, so Rc has to follow the mode. A triode MOS as Rc
tracked the bias but limited the current into Cc on large swings and did not
recover; an anti-saturation clamp, a larger Cc, two-unit CM devices in the
first stage and an ideal tanh OTA model were tried in the same harness and
did not remove the cycle.

Rc is now 3.0 kΩ of res_high_po in series with about 8 kΩ more that an NMOS
gate shorts in full mode; the gate's drive comes from a mode-sense node in
the OTA that sits near vdd in full mode and near 0.4 V in low-power mode. The
outer resistor sets a trade: at l = 32 µm the low-power margin at fast is
52° and preset at slow settles in 25 µs; at l = 36 µm they are 44° and 19 µs.
With six CM error units (see the note on the CM latch), the wake and preset
testbenches settle in both modes at every corner (signoff sim, schematic:
rewake 12.0/15.0/9.4 µs and preset 15.1/28.3/8.8 µs at tt/slow/fast, the
worse mode each).

The cycle came back after the OTA was resized for noise (five Miller units,
four 28/2 first-stage units per branch). With the outer resistor at 32 µm the
low-power filter ran in a 1.5 MHz limit cycle of the first stage after a
preset at slow on the schematic (n1 swinging about 0.95 V differential),
while the extracted core recovered in 14.2 µs, so the case sat on its edge.
Tying the switch gates to vss did not cure it, so the switch is not the
cause. At 36 µm the schematic recovers in 17.1 µs and the extracted core in
13.9 µs, and the low-power DM margin at fast is 52.0° (schematic) and 50.5°
(extracted). At 40 µm the margin fell to 46.6°. Each figure is from
``signoff sim`` at the corner named.
