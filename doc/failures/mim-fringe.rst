The kit's MIM unit extracted 13 fF between its plates
======================================================

The first drawn pair placed the kit's cap_mim_m3_1 cell at the 11.66 µm side
of carray. A lone unit of that cell extracts 12.8 fF between its plates
beside the MIM model (signoff extract, capacitance only). In the pair the
feedback capacitance of each half at code 0 came out 4.4 % above 48 units
at tt, and each virtual ground read 0.57 pF added at k = −16, against
0.04 pF for the schematic array. The carray and carray_pair testbenches
count everything between top and bottom beyond the model's units as added
capacitance, so the budget of 0.7 pF was nearly spent before any switch.

Cause
-----

The kit cell covers the whole MIM with its metal 4 contact, whose edge lies
0.34 µm inside the bottom plate's rim, and Magic counts the fringe from that
edge down to the rim. The model's perimeter term already holds the MIM's own
fringe, so part of this is counted twice. The filter is judged on the
extraction, so the drawn array must be centred on it.

Fix
---

layout/carray.tcl draws its own unit with the metal 4 contact 2 µm inside
the MIM edge, which leaves about 8 fF per unit in the array, and draws the
MIM 11.49 µm square, so that the model and the extracted fringe together
equal the 11.66 µm unit of carray. The pair_centre row of signoff/carray.toml
reads +0.15 %, −0.17 % and +0.56 % at tt, slow and fast.

If the fringe that Magic counts is not all there in silicon, the drawn
arrays are up to 3 % small and the cutoff that much high. The trim takes it
up with about one more code at the cold crossing, which is the one code
that the cold side has to spare, so the headroom of the trim_code row would
be gone there.
