Full-mode noise exceeded 80 µV at 70 °C with the passives high
=============================================================

At ss, 1.14 V, 70 °C with the passives high, noise_full was 84.7 µVrms
against 80 µVrms, and with four Miller units and Q held at 0.707 it stayed at
84.8 µVrms (``signoff sim signoff/biquad.toml noise --corner slow --at
temp=70``, schematic). The same network with ideal amplifiers gives
57.6 µVrms there.

Cause
-----

A per-device breakdown of that run (.noise with a summary per device) put
60.6 µVrms on the MOS devices, most of it thermal noise of the first-stage
NMOS of OTA1. The feedforward and diode devices carried more than the main
and −1 stage inputs. The first stage ran at three units per branch in moderate
inversion, while the output legs held about 40 % of the current for a THD
margin of 40 dB.

Attempts
--------

Each figure below is from ``signoff sim`` on the schematic, noise at slow and
70 °C.

1. First stage at four units per branch, output legs at ten loads and seven
   NMOS, CM sinks at six: 86.2 µV. The output CM fell 82 mV below the trip
   level, which pulled x1 down and starved the main inverters.
2. The same with five sinks: 81.2 µV, output CM 24 mV below the trip level.
   Four sinks gave 76.2 µV but a DM margin of 42.3° at fast. Nine loads, six
   output NMOS, four sinks and five Miller units held the margins (52.7° and
   47.5° at fast) and gave 76.2 µV, but the low-power filter did not recover
   from outputs preset to vdd at slow. Five output NMOS and five sinks
   recovered only with a longer low-power Rc, which cost the margin at fast.
3. First-stage NMOS units widened from 24 µm to 32 µm at L = 2 µm for a higher
   gm/ID: 71.8 µV to 75.0 µV, but the low-power filter fell into a 1.5 MHz
   limit cycle of about 20 mV after a preset at slow, with five or six Miller
   units, and with the low-power Rc at 36 µm or 40 µm.

Fix
---

Four units per first-stage branch and per −1 stage branch at 28 µm, nine
output loads, six output NMOS and six CM sinks per side, five Miller units of
29 µm. The supply current is unchanged (1056.2 µA at tt). noise_full_hot is
79.5 µVrms at slow and 71.7 µVrms at tt, preset recovery 14.2 µs at slow, and
the DM margins 60.6° and 57.8° at fast. The margin to 80 µV is thin, and the
extracted OTA is judged by the same row.

A CM offset on the detector later raised the full-mode output CM by about
7 mV (see the note on the output CM), and noise_full_hot now reads 69.1, 76.6
and 62.4 µVrms at tt, slow and fast (noise, extracted OTA).
