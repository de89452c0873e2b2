Two PMOS fingers of a drawn bank were left open
===============================================

The first extraction of rbank_r did not match its schematic. netgen found six
pfet_01v8_lvt where the schematic has four, and two source or drain nets of
the layout that reached nothing.

Cause
-----

The PMOS row holds the four gates side by side, and each gate's drain track
on metal 2 was drawn from its first finger to its trunk. The trunk of the
third gate stands left of that gate's last two drain strips, so the track
stopped short of them and their fingers hung open.

Fix
---

Each drain track spans the whole finger range of its gate and its trunk,
whichever lies further out. Both cells match in LVS.
