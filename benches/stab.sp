stab: loop gains of the closed filter at each OTA output and CM link
* ============================================================================
* stab.sp   DM and CM phase margins in the closed filter
* ============================================================================
* Loop gain comes from the general feedback theorem with two AC runs per loop
* (voltage injection, then current injection). The DM loops are driven in
* antiphase on both output lines, the network CM loop in phase.
.include ip/biquad.spice
.include benches/fixture.spice

* Trim code of the run; the end codes -16 and +15 are rows of their own
.param code = 0

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
een   en_level 0 vdd 0 1
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

* ---- filter core with its probes -----------------------------------------------------
* The core's OTA outputs and cmo to cmi links come out as port pairs, which
* ip/biquad.spice joins. Here each pair is joined through a zero-volt probe
* with a current injector beside it.
xcore inp inm outp outm vcm en mode trim4 trim3 trim2 trim1 trim0 vdd 0
+     o1p o1m y1p y1m o2p o2m cmo1 cmi1 cmo2 cmi2 biquad_core
xtrim trim4 trim3 trim2 trim1 trim0 trimpins code={code}

vp1p  y1p o1p dc 0 ac 0
vp1m  y1m o1m dc 0 ac 0 180
ip1p  0 y1p dc 0 ac 0
ip1m  0 y1m dc 0 ac 0 180
vc1   cmi1 cmo1 dc 0 ac 0
ic1   0 cmi1 dc 0 ac 0

vp2p  outp o2p dc 0 ac 0
vp2m  outm o2m dc 0 ac 0 180
ip2p  0 outp dc 0 ac 0
ip2m  0 outm dc 0 ac 0 180
vc2   cmi2 cmo2 dc 0 ac 0
ic2   0 cmi2 dc 0 ac 0

* ---- source and next-stage load -----------------------------------------------------------
vsig  sig 0 dc 0
xdrv  sig vcm inp inm drive
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p

.control
define gft(ix1, vx1, ix2, vx2) -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
    alter rlp 120k
    alter rlm 120k
  end

  * DM loop at the OTA1 outputs
  alter vp1p acmag=1
  alter vp1m acmag=1
  ac dec 20 1k 1g
  set first = $curplot
  alter vp1p acmag=0
  alter vp1m acmag=0
  alter ip1p acmag=1
  alter ip1m acmag=1
  ac dec 20 1k 1g
  alter ip1p acmag=0
  alter ip1m acmag=0
  let loop = gft(({$first}.i(vp1p)-{$first}.i(vp1m))/2, ({$first}.v(y1p)-{$first}.v(y1m))/2, (i(vp1p)-i(vp1m))/2, (v(y1p)-v(y1m))/2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cross_dm1 when loop_db=0 fall=1
  meas ac phase_dm1 find loop_deg at=cross_dm1
  let pm_dm1 = 180 + phase_dm1
  let a0_dm1 = loop_db[0]
  set pm_dm1 = $&pm_dm1
  set a0_dm1 = $&a0_dm1

  * DM loop at the OTA2 outputs
  alter vp2p acmag=1
  alter vp2m acmag=1
  ac dec 20 1k 1g
  set first = $curplot
  alter vp2p acmag=0
  alter vp2m acmag=0
  alter ip2p acmag=1
  alter ip2m acmag=1
  ac dec 20 1k 1g
  alter ip2p acmag=0
  alter ip2m acmag=0
  let loop = gft(({$first}.i(vp2p)-{$first}.i(vp2m))/2, ({$first}.v(outp)-{$first}.v(outm))/2, (i(vp2p)-i(vp2m))/2, (v(outp)-v(outm))/2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cross_dm2 when loop_db=0 fall=1
  meas ac phase_dm2 find loop_deg at=cross_dm2
  let pm_dm2 = 180 + phase_dm2
  set pm_dm2 = $&pm_dm2

  * CM detector loop of OTA1
  alter vc1 acmag=1
  ac dec 20 1k 1g
  set first = $curplot
  alter vc1 acmag=0
  alter ic1 acmag=1
  ac dec 20 1k 1g
  alter ic1 acmag=0
  let loop = gft({$first}.i(vc1), {$first}.v(cmi1), i(vc1), v(cmi1))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cross_cm1 when loop_db=0 fall=1
  meas ac phase_cm1 find loop_deg at=cross_cm1
  let pm_cm1 = 180 + phase_cm1
  set pm_cm1 = $&pm_cm1

  * CM detector loop of OTA2
  alter vc2 acmag=1
  ac dec 20 1k 1g
  set first = $curplot
  alter vc2 acmag=0
  alter ic2 acmag=1
  ac dec 20 1k 1g
  alter ic2 acmag=0
  let loop = gft({$first}.i(vc2), {$first}.v(cmi2), i(vc2), v(cmi2))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac cross_cm2 when loop_db=0 fall=1
  meas ac phase_cm2 find loop_deg at=cross_cm2
  let pm_cm2 = 180 + phase_cm2
  set pm_cm2 = $&pm_cm2

  * network CM loop, in phase at the OTA1 outputs; printed as the DC gain
  * around the loop, positive where the loop is regenerative
  alter vp1p acmag=1
  alter vp1m acmag=1
  alter vp1m acphase=0
  ac dec 20 1k 1g
  set first = $curplot
  alter vp1p acmag=0
  alter vp1m acmag=0
  alter ip1p acmag=1
  alter ip1m acmag=1
  alter ip1m acphase=0
  ac dec 20 1k 1g
  alter ip1p acmag=0
  alter ip1m acmag=0
  alter vp1m acphase=180
  alter ip1m acphase=180
  let loop = gft(({$first}.i(vp1p)+{$first}.i(vp1m))/2, ({$first}.v(y1p)+{$first}.v(y1m))/2, (i(vp1p)+i(vp1m))/2, (v(y1p)+v(y1m))/2)
  let cm_net = -real(loop[0])

  * worst of each kind
  set pm_dm = $pm_dm1
  if $pm_dm2 < $pm_dm1
    set pm_dm = $pm_dm2
  end
  set pm_cm = $pm_cm1
  if $pm_cm2 < $pm_cm1
    set pm_cm = $pm_cm2
  end
  echo "pm_dm_{$tag}_deg = $pm_dm"
  echo "pm_cm_{$tag}_deg = $pm_cm"
  echo "pm_dm1_{$tag}_deg = $pm_dm1"
  echo "pm_dm2_{$tag}_deg = $pm_dm2"
  echo "pm_cm1_{$tag}_deg = $pm_cm1"
  echo "pm_cm2_{$tag}_deg = $pm_cm2"
  echo "loop_dm1_dc_{$tag}_db = $a0_dm1"
  echo "cm_net_loop_{$tag} = $&cm_net"
end
.endc
.end
