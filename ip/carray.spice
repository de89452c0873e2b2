* ============================================================================
* carray.spice   trimmed MIM capacitor array of one integrator
* ============================================================================

* ---- array ---------------------------------------------------------------------
* 64 equal units of C_centre/48: 33 fixed, and 31 trim units in groups of 1,
* 2, 4, 8 and 16. Every top plate is on the virtual ground (top), so that node
* sees MIM plates and no switch junction. Each trim unit is switched at the
* OTA-output end (bottom) by its own transmission gate, and the free plates of
* an off group are held at vcm for DC only.
.subckt carray top bottom tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet vss cunit=11.66

* fixed part, 33 units
xf1  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf2  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf3  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf4  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf5  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf6  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf7  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf8  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf9  top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf10 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf11 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf12 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf13 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf14 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf15 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf16 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf17 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf18 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf19 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf20 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf21 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf22 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf23 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf24 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf25 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf26 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf27 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf28 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf29 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf30 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf31 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf32 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xf33 top bottom sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
cfb    bottom vss 190f $ 33 bottom plates to substrate, 5.8 fF each

* group 0, 1 unit
xg0u1  top plate0 bottom tn0 tp0 quiet vss ctrim cunit={cunit}
xh0     plate0 tp0 vcm vss chold

* group 1, 2 units
xg1u1  top plate1 bottom tn1 tp1 quiet vss ctrim cunit={cunit}
xg1u2  top plate1 bottom tn1 tp1 quiet vss ctrim cunit={cunit}
xh1     plate1 tp1 vcm vss chold

* group 2, 4 units
xg2u1  top plate2 bottom tn2 tp2 quiet vss ctrim cunit={cunit}
xg2u2  top plate2 bottom tn2 tp2 quiet vss ctrim cunit={cunit}
xg2u3  top plate2 bottom tn2 tp2 quiet vss ctrim cunit={cunit}
xg2u4  top plate2 bottom tn2 tp2 quiet vss ctrim cunit={cunit}
xh2     plate2 tp2 vcm vss chold

* group 3, 8 units
xg3u1  top plate3 bottom tn3 tp3 quiet vss ctrim cunit={cunit}
xg3u2  top plate3 bottom tn3 tp3 quiet vss ctrim cunit={cunit}
xg3u3  top plate3 bottom tn3 tp3 quiet vss ctrim cunit={cunit}
xg3u4  top plate3 bottom tn3 tp3 quiet vss ctrim cunit={cunit}
xg3u5  top plate3 bottom tn3 tp3 quiet vss ctrim cunit={cunit}
xg3u6  top plate3 bottom tn3 tp3 quiet vss ctrim cunit={cunit}
xg3u7  top plate3 bottom tn3 tp3 quiet vss ctrim cunit={cunit}
xg3u8  top plate3 bottom tn3 tp3 quiet vss ctrim cunit={cunit}
xh3     plate3 tp3 vcm vss chold

* group 4, 16 units
xg4u1  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u2  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u3  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u4  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u5  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u6  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u7  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u8  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u9  top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u10 top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u11 top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u12 top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u13 top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u14 top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u15 top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xg4u16 top plate4 bottom tn4 tp4 quiet vss ctrim cunit={cunit}
xh4     plate4 tp4 vcm vss chold

* wire load estimate
ctop   top vss 40f
.ends carray

* ---- trim unit -------------------------------------------------------------------
* One MIM unit and its own switch to the OTA output. The switch sits on the
* driven node, where its channel and junctions load the output and not the
* virtual ground. NMOS body on vss, PMOS well on quiet.
.subckt ctrim top plate out tn tp quiet vss cunit=11.66
xc  top   plate sky130_fd_pr__cap_mim_m3_1 w={cunit} l={cunit}
xn  plate tn out vss   sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58
xp  plate tp out quiet sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
cpl plate vss 5.8f $ bottom plate to substrate
.ends ctrim

* ---- hold of an off group ---------------------------------------------------------
.subckt chold plate gate vcm vss
xs1 plate gate s1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 s1    gate s2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3 s2    gate s3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4 s3    gate s4  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs5 s4    gate s5  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs6 s5    gate s6  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs7 s6    gate s7  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs8 s7    gate vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends chold
