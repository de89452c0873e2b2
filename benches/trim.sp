trim: filter with its trim pins set from the code parameter
* ============================================================================
* trim.sp   filter of the trim search, code set by parameter
* ============================================================================
* benches/trim.py loads this deck into an interactive ngspice and moves the
* code with alterparam and reset, so the models are read once per corner.
.include ip/biquad.spice
.include benches/fixture.spice

.param code = 0

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
een   en_level 0 vdd 0 1
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin
xtrim trim4 trim3 trim2 trim1 trim0 trimpins code={code}

* ---- filter, source and next-stage load -------------------------------------------
vsig  sig 0 dc 0 ac 1
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode trim4 trim3 trim2 trim1 trim0 vdd 0 biquad
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p
.end
