The OTA's output CM could not be raised to its trip level
==========================================================

The second-stage detector held the OTA outputs about 30 mV below the trip
level (ota, tt, extracted OTA: ota_outcm_full_v = 0.463 V against
ota_trip_full_v = 0.493 V). Through R3 and RQ the outputs pull x1 down with
them, and x2 sits at OTA1's output level: x1 read 20.3 mV and x2 28.7 mV below
vcm (cmlevel, tt, extracted OTA). In an operating point of the same circuit
at tt (schematic) the input inverters of OTA1 carried 25.5 µA against
44.9 µA in the −1 stage diode. The starved inputs cost noise and GBW in the
filter position, so the aim was to bring the outputs to the trip level in
full mode.

Cause
-----

The sinks carry whatever the output loads leave over from the output NMOS, so
they settle about nUt·ln 2 below the trip level. Fewer sinks, or an offset
between the detector and the sinks, raise the level, but both move the first
stage up its CM range and the DM margin falls with it. With x at the trip
level the −1 stage diode carries about 30 % less, so the pole at fp, through
which half of the first stage's transconductance passes, falls from about
44 MHz to about 33 MHz (by hand, from the diode's gm and the gates on fp),
while the crossover rises with the input inverters' gm. At fast the DM margin
fell by about 1° for each mV of raise.

Attempts
--------

Each figure is from ``signoff sim signoff/biquad.toml BENCH --corner C`` on
the schematic or the extracted OTA, as named.

1. Five CM sinks instead of six: noise_full_hot 75.9 µVrms at slow against
   79.9 µVrms with six (noise, schematic), outputs 23.6 mV below the trip
   level at tt against 32.2 mV (ota, schematic). The low-power filter then
   fell into the 1.5 MHz limit cycle of OTA1 after a preset at slow (preset,
   schematic: preset_lp_us did not settle, the output ended 8.7 % off), as in
   the note on the low-power limit cycle. The sinks set the level in both
   modes, and low-power mode has no room.
2. A CM offset in full mode only: two nfet_01v8_lvt units of 1 µm by 2 µm
   under n1p and n1m, drawing about 0.5 µA from cmo through an nfet_01v8
   switch on the mode-sense node, which held cmi 30 mV below the output CM.
   With the vcm replica of the bias halved at the time, the outputs sat 3.2 mV
   below the trip level (ota, tt, extracted: 0.490 V against 0.493 V) and
   noise_full_hot fell to 62.4, 69.3 and 56.2 µVrms at tt, slow and fast
   (noise, extracted). But pm_dm_full fell to 39.0°, 41.2° and 33.9° (stab,
   extracted), against 63.1°, 60.7° and 59.9° before. The switch also
   conducted in low-power mode at fast, where the mode-sense node reaches
   0.56 V, and pm_dm_lp fell to 44.7° there.
3. The offset at a raise of about 18 mV at tt, with the inner Rc shortened
   from 11.4 µm to 8 µm, 5 µm and 2.5 µm: pm_dm_full at fast was 48.4°, 49.8°
   and 47.5° (stab, schematic), against 61.8° with no offset. A shorter Rc
   wins back only part of the margin, because the pole at fp, not the Miller
   zero, sets it.

Fix
---

The offset was kept small and the switch dropped. Two long units
(nfet_01v8_lvt, 1.26/18 µm) under n1p and n1m draw about 0.1 µA from cmo. In
full mode x1 now sits 15.6 mV and x2 22.0 mV below vcm, and the outputs
21.5 mV below it (cmlevel, tt, extracted OTA). The current follows the mode
with every other current, so low-power mode sees about a quarter of the
raise. The inner Rc was cut from 11.4 µm to 8 µm and the outer one lengthened
from 36 µm to 39.4 µm, so the low-power Rc is unchanged. With the reference
of the note on the vcm replica, the extracted OTA gives noise_full_hot of
69.1, 76.6 and 62.4 µVrms at tt, slow and fast, pm_dm_full of 63.3°, 67.0°
and 59.3°, and pm_dm_lp of 57.0°, 63.8° and 51.0° against 58.4°, 64.6° and
52.9° before (noise and stab, extracted). The OTA alone still sits 23.5 mV
below its trip level (ota, tt, extracted), and the GBW in the filter position
stays short of the architecture's budget.
