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
xlogic en mode en_i en_b full full_b vdd vss ctrl
xgate  full full_b gate_n gate_p quiet vdd vss gatedrive
evg    vg vss vcm vss 1
xrp    outp vg gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
xrm    outm vg gate_n gate_p quiet vss rbank lunit=254 lpscale={lp_trim}
cp     outp vss 2p
cm     outm vss 2p
.ends nextstage
