* ============================================================================
* gatedrive.spice   quiet rail and switch gate drivers
* ============================================================================

.subckt gatedrive full full_b t4 t3 t2 t1 t0 gate_n gate_p tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 quiet vdd vss

* ---- quiet rail --------------------------------------------------------------
* Every bank gate line that rests high, the dummy gates and the deep n-wells
* sit on this rail instead of vdd. A line at vdd couples the supply ripple
* through the gate and well capacitance of the bank switches into the virtual
* grounds. The rail carries no load but leakage, so it rests within 0.1 mV
* of vdd.
xrf1 vdd   rail1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 594 kohm in four folds, with the reservoir a 4.6 kHz pole
xrf2 rail1 rail2 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrf3 rail2 rail3 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrf4 rail3 quiet vss sky130_fd_pr__res_high_po w=0.35 l=160

* The folds are drawn as parallel strips at 0.83 um pitch, with one dummy
* strip outside each end fold, both of its ends on vss.
xrd1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=160 $ dummy strips keep both end folds' etch equal to the inner ones
xrd2 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=160

* ---- reservoir ---------------------------------------------------------------
* Thin-oxide NMOS in inversion, about 50 pF in 6000 um2. It holds the rail to
* a dip of 75 mV or less when the gate_n line charges, and it may sit under the MIM
* arrays if a metal 2 shield on vss lies between them, to keep the capacitor
* bottom plates' signal off the rail. Each device is one 20/20 finger of a
* row of eight or seven, sources and drains shared and on vss.
xcf1  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf2  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf3  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf4  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf5  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf6  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf7  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf8  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf9  vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf10 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf11 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf12 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf13 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf14 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf15 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- line drivers ------------------------------------------------------------
* Inverters on the quiet rail, each fed from the opposite ctrl output. A line
* is held through one on device in either state, to the reservoir when high
* and to vss when low, so the off switches stay held hard. Every device is one
* finger, with the PMOS in one n-well on quiet.
xpn gate_n full_b quiet quiet sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 0.35 um, because at 0.15 um the off PMOS leaks 17 nA and drops the rail 10 mV at fast
xnn gate_n full_b vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp gate_p full   quiet quiet sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnp gate_p full   vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.05 us to 0.33 us rise and 11 ns to 17 ns fall into eight banks

* ---- trim lines --------------------------------------------------------------
* Two inverters on the quiet rail per group bit: tp is the inverse of t and
* tn follows t, so a group is in when its t is high. Both are long, to keep
* their leakage off the rail, since the trim code is static.
xpp4 tp4 t4  quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnp4 tp4 t4  vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn4 tn4 tp4 quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnn4 tn4 tp4 vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp3 tp3 t3  quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnp3 tp3 t3  vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn3 tn3 tp3 quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnn3 tn3 tp3 vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp2 tp2 t2  quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnp2 tp2 t2  vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn2 tn2 tp2 quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnn2 tn2 tp2 vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp1 tp1 t1  quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnp1 tp1 t1  vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn1 tn1 tp1 quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnn1 tn1 tp1 vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp0 tp0 t0  quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnp0 tp0 t0  vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpn0 tn0 tp0 quiet quiet sky130_fd_pr__pfet_01v8 w=1   l=0.35 ad=0.29  as=0.29  pd=2.58 ps=2.58
xnn0 tn0 tp0 vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends gatedrive
