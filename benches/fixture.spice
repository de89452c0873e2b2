* ============================================================================
* fixture.spice   driving stage and next-stage load for testbenches
* ============================================================================

* ---- driving stage --------------------------------------------------------------
* Models the previous section: a buffer of vcm that draws no current, the
* differential signal sig split in antiphase, and 100 ohm per side.
.subckt drive sig vcm inp inm
ebuf cm 0 vcm 0 1
ep   sp cm sig 0 0.5
em   sm cm sig 0 -0.5
rsp  sp inp 100
rsm  sm inm 100
.ends drive

* ---- logic pin -------------------------------------------------------------------
* A logic pin driven from its level source through 1 kohm.
.subckt pin level out
rpin level out 1k
cpin out 0 10f
.ends pin

* ---- next stage --------------------------------------------------------------------
* The input of an identical section: its R1 banks into virtual grounds held at
* vcm, switched by its own control logic, and 2 pF on each output. The banks
* follow the mode, so the load changes with it as it does on the chip.
.subckt nextstage outp outm vcm en mode vdd vss
xlogic en mode vss vss vss vss vss en_i en_b full full_b t4 t3 t2 t1 t0 vdd vss ctrl
xgate  full full_b t4 t3 t2 t1 t0 gate_n gate_p tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 quiet vdd vss gatedrive
evg    vg vss vcm vss 1
xrp    outp vg gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
xrm    outm vg gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
cp     outp vss 2p
cm     outm vss 2p
.ends nextstage

* ---- trim pins ---------------------------------------------------------------------
* The five trim pins set to the two's-complement code k (-16 to +15), each
* driven as a logic pin.
.subckt trimpins trim4 trim3 trim2 trim1 trim0 code=0
.param word = {code + 32}
vb4 l4 0 {vdd*(floor(word/16) - 2*floor(word/32))}
vb3 l3 0 {vdd*(floor(word/8) - 2*floor(word/16))}
vb2 l2 0 {vdd*(floor(word/4) - 2*floor(word/8))}
vb1 l1 0 {vdd*(floor(word/2) - 2*floor(word/4))}
vb0 l0 0 {vdd*(word - 2*floor(word/2))}
xp4 l4 trim4 pin
xp3 l3 trim3 pin
xp2 l2 trim2 pin
xp1 l1 trim1 pin
xp0 l0 trim0 pin
.ends trimpins
