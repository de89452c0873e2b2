The replica row broke the latch-up rule
=======================================

The first bias layout stacked its device rows with a 2.5 µm gap around each
tap strip and 1 µm between the last gate contact and the first gate track.
Magic's DRC then reported 30 LU.3 errors (p-diffusion more than 15 µm from an
n-tap) in a 0.5 µm band across the middle of the servo and vcm replica row.
The kit's KLayout deck passed it.

Cause
-----

The replica units are the OTA's load cell, whose fingers are 25 µm tall.
Their middle lay 15.25 µm from the tap strip below and from the n-well ring
above, because the gate tracks and the strip gap added 0.5 µm to the 30 µm
that two taps may span.

Fix
---

Every gate track starts 0.6 µm above the gate contacts, and the tap strips
sit 1.0 µm above each row's last gate track, with the next row 2.0 µm above
that. The rows are 0.9 µm closer, and both DRCs are clean.
