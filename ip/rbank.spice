* ----------------------------------------------------------------------------
* rbank.spice   mode-switched res_high_po bank for the biquad
* ----------------------------------------------------------------------------

.subckt rbank a b full full_b quiet vss lunit=254 lpscale=1

* Unit resistors
xr1 a n1 vss sky130_fd_pr__res_high_po w=0.69 l={lunit}
xr2 a n2 vss sky130_fd_pr__res_high_po w=0.69 l={lunit}
xr3 a n3 vss sky130_fd_pr__res_high_po w=0.69 l={lunit}
xr4 a n4 vss sky130_fd_pr__res_high_po w=0.69 l={lunit*lpscale}  $ the low-power unit, trimmed by lpscale

* Mode gates at the virtual-ground end
* full, full_b and quiet come from gatedrive and never from vdd or the logic,
* because ripple on a gate or well line reaches b through its capacitance.
* Both bodies sit on b, because at 0.6 V with the body on vss the NMOS loses
* most of its gate drive at slow. Sized at slow over b = 0.45 V to 0.60 V so
* that one unit's Ron moves less than 600 ohm between tt and slow.
xn1 n1 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29   as=29   pd=200.58 ps=200.58 $ leads below b = 0.55 V
xp1 n1 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ leads above b = 0.55 V at slow
xn2 n2 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29   as=29   pd=200.58 ps=200.58
xp2 n2 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58
xn3 n3 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29   as=29   pd=200.58 ps=200.58
xp3 n3 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Matching dummy, always on
xn4 n4 quiet  b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29   as=29   pd=200.58 ps=200.58 $ same Ron for the low-power unit
xp4 n4 vss    b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Wells
* One isolated p-well holds the four NMOS (about 27 um x 13.5 um) in a deep
* n-well on quiet. The PMOS n-well (about 43 um x 13.5 um) lies outside it.
* The well junctions are plain capacitors sized from the kit's pw2dn and ps2dn
* models at tt. Those diodes scale their series resistance to picoohms, which
* left a 10 uA error at the operating point of this bank.
cpw b     quiet 130f $ p-well to deep n-well, 365 um2, 102 fF to 160 fF over corners
cdn quiet vss   95f  $ deep n-well to substrate, 650 um2
cnw b     vss   70f  $ n-well to substrate, no kit model, estimated at 0.5 V reverse

* Wire loads
cw1 n1 vss 5f
cw2 n2 vss 5f
cw3 n3 vss 5f
cw4 n4 vss 5f

.ends rbank

* ---- drawn banks ---------------------------------------------------------------
* layout/rbank.tcl draws one cell per unit length, rbank_r for R1, R2 and R3
* and rbank_q for RQ, with lp_trim and rq_lptrim fixed in the low-power unit.
* Each unit is four series segments, interleaved 1234 4321 1234 4321 between
* two dummy segments on vss, so that every unit has the same centroid. Each
* split adds a head worth about 1.12 um of body, so a segment is 0.84 um
* shorter than a quarter unit, and the four segments match the single unit
* above within 0.04 % at tt, slow and fast.
* The cells carry no wire or well capacitors, because LVS refuses ideal
* elements. Magic's extraction gives the wiring and the n-well and deep n-well
* to substrate, but not the p-well to deep n-well junction (about 120 fF from
* b to quiet at tt for the drawn 345 um2).

.subckt rbank_r a b full full_b quiet vss

* Units of 120 kohm, four segments each
xr1_0  a     r1_1  vss sky130_fd_pr__res_high_po w=0.69 l=62.665 $ 4 x 62.665 um matches 254 um
xr1_1  r1_1  r1_2  vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr1_2  r1_2  r1_3  vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr1_3  r1_3  n1    vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr2_0  a     r2_1  vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr2_1  r2_1  r2_2  vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr2_2  r2_2  r2_3  vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr2_3  r2_3  n2    vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr3_0  a     r3_1  vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr3_1  r3_1  r3_2  vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr3_2  r3_2  r3_3  vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr3_3  r3_3  n3    vss sky130_fd_pr__res_high_po w=0.69 l=62.665
xr4_0  a     r4_1  vss sky130_fd_pr__res_high_po w=0.69 l=62.345 $ low-power unit, matches 252.73 um (lp_trim)
xr4_1  r4_1  r4_2  vss sky130_fd_pr__res_high_po w=0.69 l=62.345
xr4_2  r4_2  r4_3  vss sky130_fd_pr__res_high_po w=0.69 l=62.345
xr4_3  r4_3  n4    vss sky130_fd_pr__res_high_po w=0.69 l=62.345

* End dummies
xrd_0  vss   vss   vss sky130_fd_pr__res_high_po w=0.69 l=62.665 $ same etch neighbours for the outer segments
xrd_1  vss   vss   vss sky130_fd_pr__res_high_po w=0.69 l=62.665

* Mode gates
* The NMOS stand in two rows of 20 fingers in one isolated p-well, the PMOS
* in one row of 32 fingers, and neighbouring gates share their b strips.
xn1 n1 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=16.5 as=17.95 pd=3.3  ps=13.59 $ ten fingers of 10 um, Ron sized at slow
xn2 n2 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=16.5 as=17.95 pd=3.3  ps=13.59
xn3 n3 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=16.5 as=17.95 pd=3.3  ps=13.59
xn4 n4 quiet  b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=16.5 as=17.95 pd=3.3  ps=13.59 $ always on, same Ron for the low-power unit
xp1 n1 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=23.2 as=23.2  pd=2.32 ps=2.32  $ eight fingers of 20 um, leads above b = 0.55 V
xp2 n2 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=23.2 as=23.2  pd=2.32 ps=2.32
xp3 n3 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=23.2 as=26.1  pd=2.32 ps=22.61 $ at the row end
xp4 n4 vss    b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=23.2 as=26.1  pd=2.32 ps=22.61 $ always on, at the row end

.ends rbank_r

.subckt rbank_q a b full full_b quiet vss

* Units of 80 kohm, four segments each
xr1_0  a     r1_1  vss sky130_fd_pr__res_high_po w=0.69 l=41.165 $ 4 x 41.165 um matches 168 um (rq_unit)
xr1_1  r1_1  r1_2  vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr1_2  r1_2  r1_3  vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr1_3  r1_3  n1    vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr2_0  a     r2_1  vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr2_1  r2_1  r2_2  vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr2_2  r2_2  r2_3  vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr2_3  r2_3  n2    vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr3_0  a     r3_1  vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr3_1  r3_1  r3_2  vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr3_2  r3_2  r3_3  vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr3_3  r3_3  n3    vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xr4_0  a     r4_1  vss sky130_fd_pr__res_high_po w=0.69 l=43.46  $ low-power unit, matches 177.19 um (lp_trim, rq_lptrim)
xr4_1  r4_1  r4_2  vss sky130_fd_pr__res_high_po w=0.69 l=43.46
xr4_2  r4_2  r4_3  vss sky130_fd_pr__res_high_po w=0.69 l=43.46
xr4_3  r4_3  n4    vss sky130_fd_pr__res_high_po w=0.69 l=43.46

* End dummies
xrd_0  vss   vss   vss sky130_fd_pr__res_high_po w=0.69 l=41.165
xrd_1  vss   vss   vss sky130_fd_pr__res_high_po w=0.69 l=41.165

* Mode gates, drawn as in rbank_r
xn1 n1 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=16.5 as=17.95 pd=3.3  ps=13.59
xn2 n2 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=16.5 as=17.95 pd=3.3  ps=13.59
xn3 n3 full   b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=16.5 as=17.95 pd=3.3  ps=13.59
xn4 n4 quiet  b b sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=16.5 as=17.95 pd=3.3  ps=13.59
xp1 n1 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=23.2 as=23.2  pd=2.32 ps=2.32
xp2 n2 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=23.2 as=23.2  pd=2.32 ps=2.32
xp3 n3 full_b b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=23.2 as=26.1  pd=2.32 ps=22.61
xp4 n4 vss    b b sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=23.2 as=26.1  pd=2.32 ps=22.61

.ends rbank_q
