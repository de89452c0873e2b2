* ============================================================================
* biquad.spice   top level of the biquad channel filter
* ============================================================================

* RQ is set from the fitted Q of the transistor run, not from 0.707 R. The
* OTAs' finite gain lifts Q by about 5 % in full mode and 1 % in low-power
* mode, so the full-mode units are shortened to 168 um and the low-power unit
* keeps its 0.707 ratio through rq_lptrim. The drawn banks (rbank_r for R1,
* R2 and R3, rbank_q for RQ) fix these lengths in their cells, and the
* parameters serve the testbenches that build a bank of their own.
.param lp_trim   = 0.995
.param rq_unit   = 168
.param rq_lptrim = 1.06

* ---- filter -------------------------------------------------------------------
* The loops are closed here. Each OTA output and each cmo to cmi link leaves
* the core as a pair of ports, which this level joins and the stab testbench
* opens for its probes, so the product netlist holds no probe element.
.subckt biquad inp inm outp outm vcm en mode trim4 trim3 trim2 trim1 trim0 vdd vss
xcore inp inm outp outm vcm en mode trim4 trim3 trim2 trim1 trim0 vdd vss
+     y1p y1m y1p y1m outp outm cm1 cm1 cm2 cm2 biquad_core
.ends biquad

* ---- filter core ----------------------------------------------------------------
* OTA1 is the lossy integrator (RQ and C1), OTA2 the integrator (C2). R3 is
* crossed from the outputs into x1, which gives the loop inversion. o1 and o2
* are the OTA output pins, y1 and out the nodes that they drive.
.subckt biquad_core inp inm outp outm vcm en mode trim4 trim3 trim2 trim1 trim0 vdd vss
+     o1p o1m y1p y1m o2p o2m cmo1 cmi1 cmo2 cmi2

* control, bias and gate lines
xctrl en mode trim4 trim3 trim2 trim1 trim0 en_i en_b full full_b t4 t3 t2 t1 t0 vdd vss ctrl
xbias en_i en_b full full_b vbp vcm vdd vss bias
xgate full full_b t4 t3 t2 t1 t0 gate_n gate_p tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 quiet vdd vss gatedrive

* Every bank trims its always-on low-power unit by lp_trim, which sets the
* low-power cutoff against full mode and keeps every gain ratio, since all
* banks carry it. Each integrator's two arrays are one drawn pair.

* OTA1
xota1 x1p x1m o1p o1m vbp cmo1 cmi1 vdd vss ota
xr1p  inp x1m gate_n gate_p quiet vss rbank_r
xr1m  inm x1p gate_n gate_p quiet vss rbank_r
xrqp  y1p x1m gate_n gate_p quiet vss rbank_q
xrqm  y1m x1p gate_n gate_p quiet vss rbank_q
xc1   x1m y1p x1p y1m tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss carray_pair

* OTA2
xota2 x2p x2m o2p o2m vbp cmo2 cmi2 vdd vss ota
xr2p  y1p x2m gate_n gate_p quiet vss rbank_r
xr2m  y1m x2p gate_n gate_p quiet vss rbank_r
xc2   x2m outp x2p outm tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss carray_pair

* outer loop, crossed
xr3p  outp x1p gate_n gate_p quiet vss rbank_r
xr3m  outm x1m gate_n gate_p quiet vss rbank_r

* wire load estimate
cx1p x1p vss 30f
cx1m x1m vss 30f
cx2p x2p vss 30f
cx2m x2m vss 30f
cy1p y1p vss 40f
cy1m y1m vss 40f
coutp outp vss 60f
coutm outm vss 60f
.ends biquad_core
