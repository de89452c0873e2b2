* ============================================================================
* biquad.spice   top level of the biquad channel filter
* ============================================================================

* ---- capacitor array ---------------------------------------------------------
* Eight MIM units of at most 30 um x 30 um. The bottom plate (c1, metal 3)
* goes to the OTA output, so its substrate load sits on a driven node. The
* side is set from the transistor run at tt (ac bench on the schematic: 382.2
* kHz and 95.5 kHz), not from 1/(2 pi R C), so the OTA droop is part of the
* centre.
.subckt carray top bottom vss side=28.77
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
* bottom plate to substrate, about 0.04 fF/um2 of metal 3
cbottom bottom vss 280f
* wire load estimate
ctop    top    vss 20f
.ends carray

* RQ is set from the fitted Q of the transistor run, not from 0.707 R. The
* OTAs' finite gain lifts Q by about 5 % in full mode and 1 % in low-power
* mode, so the full-mode units are shortened to 168 um and the low-power unit
* keeps its 0.707 ratio through rq_lptrim.
.param lp_trim   = 0.995
.param rq_unit   = 168
.param rq_lptrim = 1.06

* ---- filter -------------------------------------------------------------------
* OTA1 is the lossy integrator (RQ and C1), OTA2 the integrator (C2). R3 is
* crossed from the outputs into x1, which gives the loop inversion.
.subckt biquad inp inm outp outm vcm en mode vdd vss

* control and bias
xctrl en mode en_i en_b full full_b vdd vss ctrl
xbias en_i en_b full full_b vbp vcm vdd vss bias
xgate full full_b gate_n gate_p quiet vdd vss gatedrive

* Every bank trims its always-on low-power unit by lp_trim, which sets the
* low-power cutoff against full mode and keeps every gain ratio, since all
* banks carry it. benches/stab.sp builds the filter again from the leaf cells
* and reads the same parameters.

* OTA1
xota1 x1p x1m y1p y1m vbp cm1 cm1 vdd vss ota
xr1p  inp x1m gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
xr1m  inm x1p gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
xrqp  y1p x1m gate_n gate_p quiet vss rbank lunit={rq_unit} lpscale={lp_trim*rq_lptrim}
xrqm  y1m x1p gate_n gate_p quiet vss rbank lunit={rq_unit} lpscale={lp_trim*rq_lptrim}
xc1p  x1m y1p vss carray
xc1m  x1p y1m vss carray

* OTA2
xota2 x2p x2m outp outm vbp cm2 cm2 vdd vss ota
xr2p  y1p x2m gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
xr2m  y1m x2p gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
xc2p  x2m outp vss carray
xc2m  x2p outm vss carray

* outer loop, crossed
xr3p  outp x1p gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
xr3m  outm x1m gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}

* wire load estimate
cx1p x1p vss 30f
cx1m x1m vss 30f
cx2p x2p vss 30f
cx2m x2m vss 30f
cy1p y1p vss 40f
cy1m y1m vss 40f
coutp outp vss 60f
coutm outm vss 60f
.ends biquad
