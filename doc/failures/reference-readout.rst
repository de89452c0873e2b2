A resistor twin could not see a wrong reference resistor
========================================================

The first bias_ref testbench read the reference current through a twin of
xrref held at the voltage of rref, so that no device probe was needed in the
extracted netlist. With the drawn resistor at twice its length it read the
reference 4.6 % low at tt against the resistor-set value, and the row
(±10 %) still passed.

Cause
-----

The β-multiplier runs near weak inversion, where the voltage across xrref
is about n·kT/q·ln K whatever the resistance. Doubling the resistor halves
the current and leaves that voltage almost where it was, and the twin
divides it by the nominal resistance.

Fix
---

The testbench reads the current of a copy of xmn1 as drawn, two 12/2 halves
with gate and drain held at ngate. The same fault now reads −50 %, −53 % and
−47 % at tt, slow and fast and fails the row, and it stands in
signoff/bias.toml as tests/faults/bias_drawn_reference_length.patch.
