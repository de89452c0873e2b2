Abutted banks broke the p+ implant spacing at the seam
======================================================

Two copies of each bank cell, placed side by side at the cell pitch of 26 µm
as the p and m banks of a pair will be, gave 12 psdm.1 markers in the kit's
KLayout deck, all on the seam. Each cell alone was clean.

Cause
-----

The vss tap ring around the resistor field stood 0.3 µm inside the side
edges. Its p+ implant grows 0.125 µm past the tap, so the implants of the two
rings came 0.35 µm apart against the 0.38 µm rule.

Fix
---

The ring stands 0.45 µm inside the edges. The pair of each cell is clean in
Magic's full rules and in the KLayout deck. The sign-off command judges each
cell alone, so the pair was built from the two GDS files and run through the
same two decks outside it.
