cmlevel: CM levels of the filter nodes against vcm, both modes
* ============================================================================
* cmlevel.sp   CM levels of the virtual grounds and outputs
* ============================================================================
* Each level is printed in mV against vcm, which is the trip level of the
* unit inverter. The levels are read from a transient after enable, because a
* failed operating point would pass for a settled one.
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
save v(vcm) v(xdut.xcore.x1p) v(xdut.xcore.x1m) v(xdut.xcore.x2p) v(xdut.xcore.x2m)
+    v(xdut.y1p) v(xdut.y1m) v(outp) v(outm)
+    v(xdut.xcore.xota1.n1p) v(xdut.xcore.xota1.n1m) v(xdut.xcore.xota2.n1p) v(xdut.xcore.xota2.n1m)
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
    alter rlp 120k
    alter rlm 120k
  end
  tran 20n 30u

  * levels over the last 5 us
  let x1  = 0.5*(v(xdut.xcore.x1p)+v(xdut.xcore.x1m))
  let x2  = 0.5*(v(xdut.xcore.x2p)+v(xdut.xcore.x2m))
  let y1  = 0.5*(v(xdut.y1p)+v(xdut.y1m))
  let y2  = 0.5*(v(outp)+v(outm))
  let n1a = 0.5*(v(xdut.xcore.xota1.n1p)+v(xdut.xcore.xota1.n1m))
  let n1b = 0.5*(v(xdut.xcore.xota2.n1p)+v(xdut.xcore.xota2.n1m))
  meas tran vcm_level avg v(vcm) from=25u to=30u
  meas tran x1_level  avg x1     from=25u to=30u
  meas tran x2_level  avg x2     from=25u to=30u
  meas tran y1_level  avg y1     from=25u to=30u
  meas tran y2_level  avg y2     from=25u to=30u
  meas tran n1a_level avg n1a    from=25u to=30u
  meas tran n1b_level avg n1b    from=25u to=30u

  let vcm_v  = vcm_level
  let x1_mv  = (x1_level-vcm_level)*1e3
  let x2_mv  = (x2_level-vcm_level)*1e3
  let y1_mv  = (y1_level-vcm_level)*1e3
  let y2_mv  = (y2_level-vcm_level)*1e3
  let n1a_mv = (n1a_level-vcm_level)*1e3
  let n1b_mv = (n1b_level-vcm_level)*1e3
  echo "cm_vcm_{$tag}_v = $&vcm_v"
  echo "cm_x1_{$tag}_mv = $&x1_mv"
  echo "cm_x2_{$tag}_mv = $&x2_mv"
  echo "cm_y1_{$tag}_mv = $&y1_mv"
  echo "cm_out_{$tag}_mv = $&y2_mv"
  echo "cm_n1_ota1_{$tag}_mv = $&n1a_mv"
  echo "cm_n1_ota2_{$tag}_mv = $&n1b_mv"
end
.endc
.end
