startup: wake from enable to 1 % settling of a DC output, both modes
* ============================================================================
* startup.sp   enable to 1 % settling of a DC differential output
* ============================================================================
* The final output must lie within 0.4 dB of the differential voltage at the
* input pins times the nominal passband gain of one, or the run never counts
* as settled. Settling is then taken to 1 % of that final value.
.include ip/biquad.spice
.include benches/fixture.spice

.param tedge=2u tstop=80u

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
ven   en_level 0 pwl(0 0 {tedge} 0 {tedge+2n} {vdd})
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

* ---- filter, source and next-stage load -------------------------------------------
* 0.1 V differential keeps each input within 50 mV of vcm
vsig  sig 0 dc 0.1
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode 0 0 0 0 0 vdd 0 biquad
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p

.control
save v(outp) v(outm) v(inp) v(inm) v(xdut.xcore.vbp)
set wr_singlescale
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
  tran 20n 80u
  let vin = v(inp)-v(inm)
  meas tran expected find vin at=80u
  let vout = v(outp)-v(outm)
  wrdata startup_{$tag}.txt vout v(xdut.xcore.vbp)
  meas tran final find vout at=80u
  let final_error = abs(final/expected-1)
  let error = abs(vout-final)/abs(final)
  let cm = (v(outp)+v(outm))/2
  meas tran cm_end find cm at=80u
  meas tran vbp_end find v(xdut.xcore.vbp) at=80u
  meas tran t_settle when error=0.01 cross=last
  let cm_error = abs(cm-cm_end)
  meas tran t_cm when cm_error=0.01 cross=last
  let vbp_error = abs(v(xdut.xcore.vbp)-vbp_end)
  meas tran t_bias when vbp_error=0.01 cross=last
  let settle = (t_settle-2e-6)*1e6
  if final_error > 0.047
    let settle = 1000
  end
  let bias_ready = (t_bias-2e-6)*1e6
  let cm_ready = (t_cm-2e-6)*1e6
  echo "settle_{$tag}_us = $&settle"
  echo "bias_ready_{$tag}_us = $&bias_ready"
  echo "cm_ready_{$tag}_us = $&cm_ready"
  let final_pct = final_error*100
  echo "final_error_{$tag}_pct = $&final_pct"
  if $&settle > $worst
    set worst = $&settle
  end
end
echo "settle_us = $worst"
.endc
.end
