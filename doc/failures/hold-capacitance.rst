A long NMOS hold loaded the virtual ground at 400 kHz
=====================================================

The free plates of an off trim group are held at vcm for DC only, by a hold
of at least 5 MΩ at fast, so that they float in band. The first hold was a
long NMOS with its gate on the group's tp line, which rests at the quiet rail
while the group is out. The kit's nfet_01v8 has no model beyond L = 20 µm and
gives 0.86 MΩ at fast at W = 0.42 µm, so the hold was eight segments of
0.5/20 µm in series, 6.7 MΩ at fast.

The carray testbench then read 1.10 pF added to the virtual ground at
k = +15 at 400 kHz at fast, against 0.66 pF at 10 MHz and the 0.7 pF budget.
Without any hold the same array read 0.42 pF at both frequencies.

Cause
-----

The hold sits in strong inversion, so its 80 µm² of channel holds about
0.7 pF of gate capacitance spread along its 6.7 MΩ. Above the line's own
corner, near 30 kHz, its input impedance falls as 1/√f instead of staying at
6.7 MΩ, and at 400 kHz it ties every off group partly back to ac ground. A
shorter or narrower NMOS with the gate on the quiet rail cannot give the same
resistance with less channel.

Fix
---

Each group is held by one pfet_01v8_lvt of 0.42/8 µm from its plates to vcm,
with its gate on tn (low while the group is out) and its well on the quiet
rail. Its VSG is then vcm, near its threshold, so the channel carries almost
no charge. The carray testbench reads 8.57 MΩ at fast (53 MΩ at tt, 611 MΩ
at slow) and 0.48 pF added at k = +15 at 400 kHz at fast, with the switches
of the final array (schematic, signoff sim signoff/biquad.toml carray). At
slow the hold is still about three times stronger than the off switches'
own leakage.
