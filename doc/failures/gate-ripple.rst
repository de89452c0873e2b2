Supply ripple on the bank gate lines
====================================

In low-power mode psrr_lp was 35.8 dB at tt and 33.7 dB at slow, worst of 20
fixed-seed mismatch samples, against a limit of 40 dB. Full mode held 52.6 dB.

Cause
-----

The bank switch gates were driven straight from the control logic, whose
buffers run on vdd. In low-power mode full_b rests at vdd on the gates of the
off PMOS halves, whose wells sit on the virtual grounds, so the gate-to-well
capacitance injected the supply ripple there. The always-on dummy NMOS had
its gate on vdd, and the deep n-well under the switch NMOS was tied to vdd as
well. The four times higher resistance of low-power mode let more of the
injected current through, and mismatch turned it differential.

Fix
---

Every gate and well line of the banks now comes from gatedrive. Its quiet
rail is vdd filtered through 594 kΩ of res_high_po into about 50 pF of
thin-oxide NMOS capacitors, a pole at 4.6 kHz that takes the ripple down by
26.8 dB at 100 kHz. Two inverters on the rail drive gate_n and gate_p, so a
line is held by one on device in either state, to the rail when high and to
vss when low. The dummy gate and the deep n-well sit on the rail.

The following table gives the worst of 20 samples from ``signoff sim
signoff/biquad.toml psrr --corner CORNER --samples 20`` on the schematic,
before and after the change.

====== ================ ================ ================ ================
Corner psrr_full before psrr_full after  psrr_lp before   psrr_lp after
====== ================ ================ ================ ================
tt     52.6 dB          63.8 dB          35.8 dB          58.6 dB
slow   50.9 dB          62.7 dB          33.7 dB          55.9 dB
fast   55.0 dB          64.9 dB          38.1 dB          60.7 dB
====== ================ ================ ================ ================

The rail adds no wake delay: rewake, preset and startup moved by 0.26 µs
or less at tt and slow, and the gate lines switch in 0.33 µs or less (the
gatedrive testbench). The first driver PMOS at L = 0.15 µm leaked 17 nA at
fast and pulled the rail 10 mV below vdd, so the pull-ups are 0.35 µm long.
