The extracted OTA drew more current than its schematic
======================================================

The OTA testbench read more supply current in full mode on the extracted
core than on the schematic, with vbp the same in both. In the filter the
idd testbench read 1061.2 µA on the extracted core against 1035.2 µA on the
schematic at tt. The following table gives the OTA testbench's full-mode
current on both netlists, before and after the fix (``signoff sim
signoff/ota.toml ota --corner tt,slow,fast``, with and without
``--schematic``).

=========================  ======  ======  ======  ====
Netlist                    tt      slow    fast    Unit
=========================  ======  ======  ======  ====
extracted                  439.48  429.52  455.01  µA
schematic, wide devices    427.75  418.44  442.55  µA
schematic, as drawn        439.48  429.52  455.01  µA
=========================  ======  ======  ======  ====

Cause
-----

ip/ota.spice gave each device group as one wide device, where layout/ota.tcl
draws a load unit of 100/0.5 as four fingers of 25 µm and every NMOS unit as
half units of one finger (14/2 and 12/2). The extraction simulates each
finger on its own, and the kit's scalable models give a narrower finger a
different current per width. The detector and mode-sense resistors are
drawn as 8 and 12 segments, each with its own head resistance and end
length.

Each drawn unit was compared with the single device at the OTA testbench's
own bias, gates on the fixture's vbp and trip level and the PMOS drain at the
output CM level (``signoff sim scripts/fingers.toml fingers --corner
tt,slow,fast --schematic``). The following table gives the difference of
the drawn unit from the single device.

=================================  ======  ======  ======  ====
Comparison                         tt      slow    fast    Unit
=================================  ======  ======  ======  ====
PMOS load, 4 x 25/0.5 to 100/0.5   +2.85   +2.75   +2.91   %
NMOS, 8 x 14/2 to 112/2            -0.94   -1.60   -0.30   %
NMOS, 2 x 12/2 to 24/2             -0.62   -1.07   -0.20   %
CM detector, 8 x 31.75 to 254 µm   +3.06   +3.07   +3.06   %
=================================  ======  ======  ======  ====

The loads set the current, and their 2.75 % to 2.91 % accounts for the whole
gap of the OTA testbench (2.7 %, 2.6 % and 2.8 %). Together with the NMOS
halves they raise n1 by 1.9 mV and the output CM by 2.5 mV at tt.

Fix
---

ip/ota.spice now gives every device finger by finger as drawn, with the
junction areas and perimeters that Magic extracts for each finger, the
eight NMOS and four PMOS dummies at the row ends, and the resistor segments.
The schematic then reads the extracted operating point to every printed
digit at all three corners, and netgen matches 426 devices. The idd
testbench on the schematic filter reads 1061.2 µA in full mode and 294.8 µA
in low-power mode at tt, the extracted figures. The GBW of the OTA
testbench on the schematic is 20.57, 19.16 and 21.77 MHz at tt, slow and
fast, against 19.58, 18.33 and 20.60 MHz extracted, which is the wiring
alone.

The 2.8 % now lies between the OTA and the bias block, whose reference and
vcm replica units in ip/bias.spice are single devices of 100/0.5 and 24/2.
A drawn bias must use the same 25 µm load fingers and 12/2 half units, so
that its units mirror the OTA's at the design ratio.
