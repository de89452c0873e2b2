ac: passband gain and cutoff of the filter in both modes
* ============================================================================
* ac.sp   passband gain and cutoff, both modes
* ============================================================================
.include ip/biquad.spice
.include benches/fixture.spice

* Trim code of the run; the locked rows read the untrimmed filter, k = 0
.param code = 0

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
een   en_level 0 vdd 0 1
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

* ---- filter, source and next-stage load -------------------------------------------
vsig  sig 0 dc 0 ac 1
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode trim4 trim3 trim2 trim1 trim0 vdd 0 biquad
xtrim trim4 trim3 trim2 trim1 trim0 trimpins code={code}
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p

.control
set wr_singlescale
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
    alter rlp 120k
    alter rlm 120k
  end
  ac dec 40 100 10meg
  let gain = db(v(outp,outm))
  wrdata ac_{$tag}.txt gain

  * stopband floor, highest gain from 3 MHz to 10 MHz
  meas ac stop_{$tag}_db max gain from=3meg to=10meg
end
.endc
.end
