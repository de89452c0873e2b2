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
