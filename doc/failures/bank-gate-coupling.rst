Shared gate lines hid part of a bank's load on b
================================================

The first bank testbench drove every bank under test from one gate driver per
mode, with an ac source on the b end of each. At 1 MHz and tt the
parameterised bank then read 1836 fF on b, against 1895 fF in the bank
testbench of the filter, which has one bank per driver.

Cause
-----

The gate lines are held through the driver and the quiet rail, not by an
ideal source. With eight banks on one line, the b ends all moved together and
pulled the line with them through the gate capacitance, so the load measured
on each b was short by part of that capacitance.

Fix
---

The load on b is measured with one bank per driver driven and the ac sources
of the others set to zero. The resistance, read at 10 Hz, was not affected.
