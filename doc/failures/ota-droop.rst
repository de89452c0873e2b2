The filter's Q stood at 0.84 because the OTA drooped at the cutoff
=================================================================

With eleven 1.8 pF Miller units per side, the OTA gave 23.8 dB at 400 kHz in
full mode and 25.7 dB at 100 kHz in low-power mode, a GBW of about 6.2 MHz and
1.9 MHz read as |A|·f at the cutoff. The closed filter then fitted Q = 0.84
(full) and 0.79 (low power) with f0 13 % below its RC value, although the
cutoff still sat inside its window. The unity crossings of 27 MHz and 9 MHz
that the OTA testbench printed came from above the Miller zero and hid the
droop.

Cause
-----

Cc was sized for phase margin alone, and the GBW was read where the gain no
longer falls at 20 dB per decade.

Fix
---

The OTA testbench prints ota_gbw_full_mhz and ota_gbw_lp_mhz as |A|·f at each
mode's cutoff, and measure/qfit.py fits Q and f0 to the whole response (rows
q_full and q_lp). The attempts, each from ``signoff sim`` on the schematic:

1. Three 1.8 pF units: 21.3 MHz at tt, but the DM margin fell to 47.5° (full)
   and 45.8° (low power) at fast.
2. Four 1.8 pF units: 16.3 MHz at tt and 15.3 MHz at slow, margins of 53.5°
   or more in full mode and 49.0° in low-power mode at fast. Q was 0.749 and
   0.717 at tt, so RQ had to follow.
3. Four 1.7 pF units (29 µm): 17.4 MHz at tt and 16.3 MHz at slow, margins of
   52.5° and 48.4° at fast. This version was carried into the noise work (see
   the note on hot noise), which ended at five 1.7 pF units with a four-unit
   first stage: 20.6, 19.3 and 21.7 MHz at tt, slow and fast, DM margins of
   60.6° and 57.8° at fast.

RQ was then set from the fitted Q (168 µm units, low-power unit at 1.06 times
the trim), and C from the transistor run, which gives Q between 0.702 and
0.709 in both modes at every corner.
