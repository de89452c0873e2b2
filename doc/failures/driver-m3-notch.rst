Metal 3 notches at the trim line pins
=====================================

The first drawn gatedrive cell failed DRC with 30 metal 3 spacing errors
in Magic (met3.2) and 5 in the kit's KLayout deck (m3.2), all in the driver
columns at the height of the trim line links. LVS and extraction were clean.

Cause
-----

Each output left its drain link on a 0.30 µm metal 3 riser, while the via 2
landing under it is 0.34 µm wide. Where the tp link to the next column left
the riser 0.26 µm above the landing, the 0.02 µm ledge of the landing and
the link formed a notch on one net, which both decks judge as spacing.

Fix
---

Every metal 3 riser and link in the driver columns is 0.34 µm wide, the
width of the via 2 landing, so no edge steps. Both decks then report no
violation.
