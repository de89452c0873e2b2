wake: re-enable after a short disable with the inputs high, both modes
* ============================================================================
* wake.sp   re-enable after 5 us off, input CM 50 mV above vcm
* ============================================================================
* The filter runs, is disabled for 5 us and is enabled again. The inputs sit
* 50 mV above vcm, so a CM loop that cannot pull the outputs down from a
* high start shows here as a run that never settles.
.include ip/biquad.spice
.include benches/fixture.spice

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
ven   en_level 0 pwl(0 0 2u 0 2.002u {vdd} 40u {vdd} 40.002u 0 45u 0 45.002u {vdd})
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

* ---- driving stage held high ------------------------------------------------------
* 0.1 V differential around vcm + 50 mV
vsig  sig 0 dc 0.1
vhigh cm_high vcm dc 0.05
xdrv  sig cm_high inp inm drive
xdut  inp inm outp outm vcm en mode 0 0 0 0 0 vdd 0 biquad
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p

.control
save v(outp) v(outm) v(inp) v(inm)
set worst = 0
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
    alter rlp 120k
    alter rlm 120k
  end
  tran 20n 100u
  let vin = v(inp)-v(inm)
  meas tran expected find vin at=100u
  let vout = v(outp)-v(outm)
  meas tran final find vout at=100u
  let final_error = abs(final/expected-1)
  let error = abs(vout-final)/abs(final)
  meas tran t_settle when error=0.01 cross=last
  let settle = (t_settle-45e-6)*1e6
  if final_error > 0.047
    let settle = 1000
  end
  echo "rewake_{$tag}_us = $&settle"
  if $&settle > $worst
    set worst = $&settle
  end
end
echo "rewake_us = $worst"
.endc
.end
