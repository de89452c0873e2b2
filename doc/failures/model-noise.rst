The first model read the OTA noise 30 % to 40 % low
==================================================

The first cut of the model biased each OTA block with its inputs at vcm and
its DM loads meeting at a node held at vcm through 1 GΩ, as the OTA testbench
does. Its cutoff agreed with the transistors within 0.2 % in full mode, but
its input-referred noise was 56.7 µVrms against 65.7 µVrms in full mode and
176 µVrms against 266 µVrms in low-power mode (``signoff sim
signoff/biquad.toml model --corner tt``, extracted OTA core).

Cause
-----

A per-device breakdown of the transistor filter's .noise at tt put 30.5 % of
the output noise on OTA1 and 11.4 % on OTA2, and every bank within 1 % of the
model's figure for it. Each OTA's share was 1.43 (OTA1) and 1.66 (OTA2) times
what its block noise predicted, by the same ratio from 1 kHz to 400 kHz, so
the level was wrong and not the shaping. A test source in series with one
input of OTA1 in the filter gave a gain of 3.474 to the output against the
model's 3.478, so the noise gain was right.

The filter does not hold the virtual grounds at vcm. At tt x1 sits at
0.476 V and x2 at 0.468 V against 0.497 V at vcm, because the OTA outputs
rest about 30 mV below vcm and pull the virtual grounds through RQ, R2 and R3.
The OTAs then run their first stage lower, with more noise and about 3 dB
less gain. Loading the block's outputs to vcm without a 1 GΩ node alone raised
the block noise by 15 %.

Attempts
--------

1. An input noise current with its correlation, taken from four block .noise
   runs behind noiseless source impedances (none, 20 kΩ, 40 kΩ and 10 pF per
   side). Once the part that the input capacitance carries was taken out, the
   current was 8 fA/√Hz at 400 kHz, which is below 1 % of the voltage noise in
   the filter's node impedance. It was dropped.
2. The block's CM levels from the filter's DC network: x1 at the
   conductance-weighted mean of vcm (through R1 and the source), y1 (through
   RQ) and the output (through R3), x2 at y1, each held through a 1e-9 Hz low
   pass and a buffer, and every load resistor to the level of its far end.

Fix
---

Attempt 2 is the model. The OTA shares of the output noise then came within
1 % of the transistors' (32.6 µV and 20.0 µV against 32.5 µV and 19.9 µV at
tt), and the input-referred noise reads 64.6 µVrms against 65.7 µVrms in
full mode and 238.9 µVrms against 266.0 µVrms in low-power mode. The gain
and Q moved closer too, and the cutoff stayed within 0.3 %. The same block run now reads the OTAs' GBW in
the filter position below the architecture's budget, which signoff/pending
lists.
