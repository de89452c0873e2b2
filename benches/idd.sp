idd: supply current after enable in both modes
* ============================================================================
* idd.sp   supply current from a transient after enable
* ============================================================================
.include ip/biquad.spice
.include benches/fixture.spice

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
ven   en_level 0 pwl(0 0 2u 0 2.002u {vdd})
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

* ---- filter, source and next-stage load -------------------------------------------
vsig  sig 0 dc 0
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode 0 0 0 0 0 vdd 0 biquad
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p

.control
save i(vsup)
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
    alter rlp 120k
    alter rlm 120k
  end
  tran 20n 60u
  meas tran supply avg i(vsup) from=50u to=60u
  meas tran standby avg i(vsup) from=0.5u to=1.5u
  let idd = -supply*1e6
  let off = -standby*1e6
  echo "idd_{$tag}_ua = $&idd"
  echo "idd_off_{$tag}_ua = $&off"
end
.endc
.end
