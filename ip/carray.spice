* ============================================================================
* carray.spice   trimmed MIM capacitor array of one integrator
* ============================================================================

* Unit side in um. 48 units give the centre of the eight 28.77 um units that
* the untrimmed filter was centred on (ac bench at tt, 382 kHz).
.param carray_unit = 11.66

* ---- array ---------------------------------------------------------------------
* 64 equal units of C_centre/48: 33 fixed, and 31 trim units in groups of 1,
* 2, 4, 8 and 16. Every top plate is on the virtual ground (top), so that node
* sees MIM plates and no switch junction. Each trim unit is switched at the
* OTA-output end (bottom) by its own transmission gate, and the free plates of
* an off group are held at vcm for DC only.
*
* The hold of a group is a PMOS with its gate on tn, which is low while the
* group is out. Its VSG is then vcm, close to its threshold, so it holds the
* plates with 8.6 Mohm at fast and more elsewhere while its channel carries
* almost no charge. An NMOS with its gate on the high line needs a channel of
* 8 x 20 um for the same resistance, and that channel's capacitance, spread
* along it, loaded each virtual ground with 0.45 pF more at 400 kHz at fast.
.subckt carray top bottom tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss

* fixed part, 33 units
xf1  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf2  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf3  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf4  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf5  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf6  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf7  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf8  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf9  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf10 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf11 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf12 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf13 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf14 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf15 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf16 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf17 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf18 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf19 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf20 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf21 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf22 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf23 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf24 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf25 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf26 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf27 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf28 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf29 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf30 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf31 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf32 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xf33 top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
cfb    bottom vss 190f $ 33 bottom plates to substrate, 5.8 fF each

* group 0, 1 unit
xg0u1  top plate0 bottom tn0 tp0 quiet vss ctrim
xh0    plate0 tn0 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 1, 2 units
xg1u1  top plate1 bottom tn1 tp1 quiet vss ctrim
xg1u2  top plate1 bottom tn1 tp1 quiet vss ctrim
xh1    plate1 tn1 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 2, 4 units
xg2u1  top plate2 bottom tn2 tp2 quiet vss ctrim
xg2u2  top plate2 bottom tn2 tp2 quiet vss ctrim
xg2u3  top plate2 bottom tn2 tp2 quiet vss ctrim
xg2u4  top plate2 bottom tn2 tp2 quiet vss ctrim
xh2    plate2 tn2 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 3, 8 units
xg3u1  top plate3 bottom tn3 tp3 quiet vss ctrim
xg3u2  top plate3 bottom tn3 tp3 quiet vss ctrim
xg3u3  top plate3 bottom tn3 tp3 quiet vss ctrim
xg3u4  top plate3 bottom tn3 tp3 quiet vss ctrim
xg3u5  top plate3 bottom tn3 tp3 quiet vss ctrim
xg3u6  top plate3 bottom tn3 tp3 quiet vss ctrim
xg3u7  top plate3 bottom tn3 tp3 quiet vss ctrim
xg3u8  top plate3 bottom tn3 tp3 quiet vss ctrim
xh3    plate3 tn3 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group 4, 16 units
xg4u1  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u2  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u3  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u4  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u5  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u6  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u7  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u8  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u9  top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u10 top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u11 top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u12 top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u13 top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u14 top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u15 top plate4 bottom tn4 tp4 quiet vss ctrim
xg4u16 top plate4 bottom tn4 tp4 quiet vss ctrim
xh4    plate4 tn4 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire load estimate
ctop   top vss 40f
.ends carray

* ---- trim unit -------------------------------------------------------------------
* One MIM unit and its own switch to the OTA output. The switch sits on the
* driven node, where its channel and junctions load the output and not the
* virtual ground.
.subckt ctrim top plate out tn tp quiet vss
xc  top   plate sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}
xn  plate tn out vss   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ 16 units give 1.0 kohm at slow at the output's DC level
xp  plate tp out quiet sky130_fd_pr__pfet_01v8_lvt w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ keeps Ron at the top of the swing, its junctions cost the virtual ground
cpl plate vss 5.8f $ bottom plate to substrate
.ends ctrim

* ============================================================================
* Drawn pair (layout/carray.tcl)
* ============================================================================

* The two arrays of one integrator as drawn: one cell, the halves
* interdigitated by rows and each the other turned by 180 degrees. The
* schematic holds what the layout holds and no wire load, so extraction
* supplies the plate, track and switch parasitics. The filter places one
* pair for each integrator. The carray subcircuit above, with estimated
* wire loads, stays for the carray and model block testbenches.
*
* Extraction finds about 8 fF between the plates of each unit beside the
* MIM model, so the drawn unit is 11.49 um square, which with it matches
* the 11.66 um unit of carray within 0.6 % at every corner (carray_pair
* testbench).
.param carray_drawn = 11.49

.subckt carray_pair topp bottomp topm bottomm tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0
+     vcm quiet vss
xp topp bottomp tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss carray_half
xm topm bottomm tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss carray_half
.ends carray_pair

* ---- one half of the pair -------------------------------------------------------
* 64 MIM units drawn to carray_drawn, all top plates on top. Each trim group
* is switched by one multi-finger transmission gate whose fingers add up to
* the unit switches of carray (10/0.15 NMOS and 4/0.35 PMOS per unit), and
* held by one long PMOS. The switches and holds sit under the fixed units of
* the outer row, under a metal 2 shield on vss.
.subckt carray_half top bottom tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss

* fixed part, 33 units: 19 in the ring, 14 inside
xf1   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf2   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf3   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf4   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf5   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf6   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf7   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf8   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf9   top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf10  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf11  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf12  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf13  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf14  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf15  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf16  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf17  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf18  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf19  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf20  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf21  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf22  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf23  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf24  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf25  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf26  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf27  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf28  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf29  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf30  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf31  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf32  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xf33  top bottom sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}

* group 4, 16 units
xg4u1   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u2   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u3   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u4   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u5   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u6   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u7   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u8   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u9   top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u10  top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u11  top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u12  top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u13  top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u14  top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u15  top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg4u16  top plate4 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}

* group 3, 8 units
xg3u1   top plate3 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg3u2   top plate3 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg3u3   top plate3 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg3u4   top plate3 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg3u5   top plate3 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg3u6   top plate3 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg3u7   top plate3 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg3u8   top plate3 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}

* group 2, 4 units
xg2u1   top plate2 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg2u2   top plate2 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg2u3   top plate2 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg2u4   top plate2 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}

* group 1, 2 units
xg1u1   top plate1 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}
xg1u2   top plate1 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}

* group 0, 1 unit
xg0u1   top plate0 sky130_fd_pr__cap_mim_m3_1 w={carray_drawn} l={carray_drawn}

* switches, one per group and side of the gate; junctions as drawn
xn4 plate4 tn4 bottom vss   sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 ad=26.40 as=28.72 pd=166.60 ps=183.18 $ 16 units of 10 um as 20 fingers of 8 um, one island
xp4 plate4 tp4 bottom quiet sky130_fd_pr__pfet_01v8_lvt w=64  l=0.35 ad=9.280 as=11.14 pd=66.90  ps=80.28  $ 16 units of 4 um as 10 fingers of 6.4 um, beside its hold
xn3 plate3 tn3 bottom vss   sky130_fd_pr__nfet_01v8_lvt w=80  l=0.15 ad=13.20 as=15.52 pd=83.30  ps=99.88  $ 10 fingers of 8 um
xp3 plate3 tp3 bottom quiet sky130_fd_pr__pfet_01v8_lvt w=32  l=0.35 ad=5.568 as=5.568 pd=40.14  ps=40.14  $ 5 fingers of 6.4 um
xn2 plate2 tn2 bottom vss   sky130_fd_pr__nfet_01v8_lvt w=40  l=0.15 ad=7.760 as=7.760 pd=49.94  ps=49.94  $ 5 fingers of 8 um
xp2 plate2 tp2 bottom quiet sky130_fd_pr__pfet_01v8_lvt w=16  l=0.35 ad=2.320 as=3.480 pd=17.16  ps=25.74  $ 4 fingers of 4 um
xn1 plate1 tn1 bottom vss   sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 ad=3.300 as=4.750 pd=21.32  ps=31.90  $ 4 fingers of 5 um, two switches share the island
xp1 plate1 tp1 bottom quiet sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=1.160 as=2.320 pd=8.58   ps=17.16  $ 2 fingers of 4 um
xn0 plate0 tn0 bottom vss   sky130_fd_pr__nfet_01v8_lvt w=10  l=0.15 ad=1.650 as=3.100 pd=10.66  ps=21.24  $ 2 fingers of 5 um
xp0 plate0 tp0 bottom quiet sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.160 as=1.160 pd=8.58   ps=8.58   $ one finger

* holds, each on only while its group is out, drawn standing on its end
xh4 plate4 tn4 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ at least 5 Mohm at fast
xh3 plate3 tn3 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh2 plate2 tn2 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh1 plate1 tn1 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xh0 plate0 tn0 vcm quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends carray_half
