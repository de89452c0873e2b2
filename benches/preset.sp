preset: recovery from outputs preset to vdd, both modes
* ============================================================================
* preset.sp   recovery from outputs held at vdd at the start
* ============================================================================
* Both filter outputs and both OTA1 outputs are held at vdd while the
* operating point is found and released at time zero, with en already high
* and the inputs 50 mV above vcm. The CM error devices must pull them down
* against the full output loads.
.include ip/biquad.spice
.include benches/fixture.spice

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
een   en_level 0 vdd 0 1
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

.ic v(outp)={vdd} v(outm)={vdd} v(xdut.y1p)={vdd} v(xdut.y1m)={vdd}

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
  tran 20n 60u
  let vin = v(inp)-v(inm)
  meas tran expected find vin at=60u
  let vout = v(outp)-v(outm)
  meas tran final find vout at=60u
  let final_error = abs(final/expected-1)
  let error = abs(vout-final)/abs(final)
  meas tran t_settle when error=0.01 cross=last
  let settle = t_settle*1e6
  if final_error > 0.047
    let settle = 1000
  end
  echo "preset_{$tag}_us = $&settle"
  if $&settle > $worst
    set worst = $&settle
  end
end
echo "preset_us = $worst"
.endc
.end
