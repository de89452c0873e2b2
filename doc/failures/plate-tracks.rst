Long plate tracks loaded the virtual ground
============================================

The first floor plan of the drawn pair spread each trim group over all five
rows of its half, with the inner fixed units among the trim units. Each row
ran a metal 2 track per net under its units to trunks on the left edge, and
the switches were fed from buses in a lane below the array. Extracted, it
read 0.95 pF added to each virtual ground at k = +15 at tt (0.69 pF with the
unit of mim-fringe.rst), against the 0.7 pF budget and 0.47 pF for the
schematic array. The pair took 32,600 µm².

Cause
-----

At k = +15 every group is out, and each group's plates put all the
capacitance of their wiring to ac ground in series with the group's units.
A plate net had up to 1,000 µm of track, much of it under fixed units, whose
bottom plates sit on the output, and the bottom track ran under every trim
unit. A metal 2 track under a bottom plate couples 0.16 fF/µm to it, and any
narrow track about 0.08 fF/µm to the substrate. The plate of group 4 alone
carried 138 fF to bottomp and 70 fF to vss.

Fix
---

The inner fixed units sit at the ends of their rows and reach the bottom
trunk on the left or a bottom line on the right, so no bottom track runs
under a trim unit. Each group keeps to as few rows as its centroid allows,
and its plate trunk rises in the column gap between its own switch islands,
so its tracks stop there and the lane carries only the bottom and gate
buses. The pair reads 0.52, 0.50 and 0.56 pF added at tt, slow and fast
(pair_vg_load), and takes 27,827 µm².
