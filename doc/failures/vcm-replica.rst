Halving the vcm replica stalled the mismatch testbench
======================================================

The vcm replica of the bias block is four unit inverters, about 35 µA in full
mode, for a pin whose only DC load is the next stage's R1 banks. Two units
instead of four brought idd_full from 1082.7 µA to 1064.9 µA (idd, tt,
extracted OTA), raised the vcm output resistance from 1.47 kΩ to 2.86 kΩ
(bias, tt), and moved vcm by at most 2 mV in full mode and 10 mV in low-power
mode on the bias testbench's 15 kΩ load to 0.5 V. Every other testbench that
was run held its rows.

Failure
-------

The mismatch testbench at tt (``signoff sim signoff/biquad.toml mismatch
--corner tt --samples 5``) did not finish 4 of its 5 samples within the
testbench's 8 minutes, twice. Sample 1 alone in ngspice took 8 min 50 s
against 2 min 59 s with the original OTA and bias, on a shared host, and its
figures were sound (DC gain −0.027 dB, no latch). The slow and fast corners
finished.

Cause
-----

The time goes into the wake. While vbp slews down after the enable edge the
simulator held steps near 1.4 ns for about 1.3 µs, where the original bias
passes the same phase in under 0.1 µs, and no signal node moved by more than a
few mV in that window, so no oscillation was found. A 6 µs run of sample 1
with the new OTA and the original bias took 1 min 49 s, and with the original
OTA and two replica units 6 min 41 s, so the replica alone causes it. Whatever
the cause, a testbench that times out fails sign-off.

Fix
---

None for the replica, which keeps four units. The supply current was taken
from the reference instead: xrref at 20.4 µm in place of 20 µm lowers every
current by 2 %, and idd_full reads 1061.2 µA (idd, tt, extracted OTA).