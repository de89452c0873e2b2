* ============================================================================
* bias.spice   beta-multiplier bias with vbp and vcm outputs
* ============================================================================

.subckt bias en en_b full full_b vbp vcm vdd vss

* ---- beta-multiplier ---------------------------------------------------------
* NMOS units share L and density with the OTA inverters, so the OTA gm
* follows 1/R of xrref. Every 24/2 NMOS unit is drawn as two 12/2 halves in
* one array of three rows with xmn1 at its centre, each device's halves
* placed symmetric about the centre and a shorted dummy at each row end.
* xmp1 and xmp2 are drawn as four 8/2 quarters each in one row, P Q Q P P Q Q P,
* with a dummy at each end.
xmn1   ngate  ngate  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58  $ one unit at I_u, two halves at the array centre
xmn2   pgate  ngate  rref   vss  sky130_fd_pr__nfet_01v8_lvt w=192 l=2  ad=55.68 as=55.68 pd=384.58 ps=384.58 $ K = 8 units, larger dVGS than K = 4, sixteen halves around xmn1
xrref  rref   vss    vss         sky130_fd_pr__res_high_po   w=0.69 l=20.4                                  $ sets I_u near 8 uA at tt; 20.4 rather than 20 for 3 % of margin on idd_full
xrdum1 vss    vss    vss         sky130_fd_pr__res_high_po   w=0.69 l=20.4                                  $ dummy strips either side of xrref
xrdum2 vss    vss    vss         sky130_fd_pr__res_high_po   w=0.69 l=20.4
xmp1   ngate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=32  l=2  ad=9.28  as=9.28  pd=64.58  ps=64.58  $ lvt, 0.5 uA/sq, fits 1.14 V at slow; four 8/2 quarters
xmp2   pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=32  l=2  ad=9.28  as=9.28  pd=64.58  ps=64.58  $ long L for mirror VDS mismatch; four 8/2 quarters

* ---- start-up -----------------------------------------------------------------
* kick stays high while ngate is below 0.31 V to 0.39 V and pulls pgate down.
* It senses ngate, not en, so a supply ramp with en already high starts too.
xmsup1 kickp  en_b   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42   ps=1.42   $ weak lvt pull-up, two in series,
xmsup2 kick   en_b   kickp  vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42   ps=1.42   $ conducts from a low supply
xmsns  kick   ngate  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58  ps=20.58  $ strong sense, trips well below the running ngate
xmsin  pgate  kick   vss    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42   ps=1.42   $ injector, about 10 uA peak
xmsrs  kick   en_b   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, holds kick low when off

* ---- output legs ---------------------------------------------------------------
* Legs 1 to 3 follow the mode at their sink gates and leg 4 is always on. The
* legs sink from the replica node rep, which the servo holds near 0.6 V to
* 0.9 V, so no leg runs with its drain at vbp. The legs, the follower sink
* and the vcm replica NMOS are halves in the pair's array, so each copies
* xmn1 from the same centroid.
xmleg1 rep    gate1  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58  $ one unit, mirrors xmn1
xmleg2 rep    gate2  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58
xmleg3 rep    gate3  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58
xmleg4 rep    ngate  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58

* leg gate switches
xmtn1  ngate  full   gate1  vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29  pd=2.58   ps=2.58   $ carries no DC current
xmtp1  ngate  full_b gate1  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29  pd=2.58   ps=2.58   $ shortest lvt PMOS
xmtd1  gate1  full_b vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, holds the sink off
xmtn2  ngate  full   gate2  vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29  pd=2.58   ps=2.58
xmtp2  ngate  full_b gate2  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29  pd=2.58   ps=2.58
xmtd2  gate2  full_b vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
xmtn3  ngate  full   gate3  vss  sky130_fd_pr__nfet_01v8_lvt w=1   l=0.15 ad=0.29 as=0.29  pd=2.58   ps=2.58
xmtp3  ngate  full_b gate3  vdd  sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29  pd=2.58   ps=2.58
xmtd3  gate3  full_b vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---- vbp servo --------------------------------------------------------------------
* Four load units at the loads' L and density carry the leg current into rep.
* The follower xmfol drives vbp from rep one VGS lower, so vbp falls until the
* replica carries exactly the leg current, with its VDS near the OTA loads'.
* vbp reaches 0.15 V at slow; only the follower's sink sits under it.
* The servo and vcm replicas are the OTA's own load cell, 100/0.5 in four
* fingers of 25, in one row R V V R R V V R with a dummy at each end.
xmrep1 rep    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58 $ load unit, I_u in full mode
xmrep2 rep    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xmrep3 rep    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xmrep4 rep    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xmfol  vdd    rep    vbp    vss  sky130_fd_pr__nfet_01v8_lvt w=48  l=1  ad=13.92 as=13.92 pd=96.58  ps=96.58  $ weak inversion, VGS near 0.4 V; four fingers of 12/1
xmfsk  vbp    ngate  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58  $ one unit; also pulls vbp down at wake

* The follower alone cannot drive the 23 pF of load gates ahead of the pole
* at rep. Cc from rep to vbp feeds the replica's gm into the damping term,
* which lifts the loop's damping ratio from about 0.2 to about 0.8 in full
* mode. Its bottom plate (c1, the second port) is on rep, so its substrate
* load stays off vbp; the load gates tie vbp to vdd, and vbp has no other
* decoupling. The ten units stand in two columns of five over the devices.
xcc1   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc3   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc4   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc5   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc6   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc7   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc8   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc9   vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc10  vbp rep sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- vcm replica ----------------------------------------------------------------
* Four unit inverters in parallel bring the output impedance down to about
* 1 kohm for the 15 kohm load. Two would save 18 uA, but the mismatch
* testbench's wake then ran too slowly in ngspice to finish.
xmcp1  vcm    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58 $ load unit
xmcn1  vcm    vcm    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58  $ NMOS unit, gate to drain
xmcp2  vcm    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xmcn2  vcm    vcm    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58
xmcp3  vcm    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xmcn3  vcm    vcm    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58
xmcp4  vcm    vbp    vdd    vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xmcn4  vcm    vcm    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2  ad=6.96  as=6.96  pd=48.58  ps=48.58

* ---- power-down ---------------------------------------------------------------
xmpng  ngate  en_b   vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, static node
xmppg  pgate  en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum, static node
xmpvb  vbp    en     vdd    vdd  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58   ps=2.58   $ charges the load gates in about 1 us

.ends bias
