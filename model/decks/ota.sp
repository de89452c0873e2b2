model block: both OTAs in their filter positions, biased by the filter's bias
* ============================================================================
* ota.sp   OTA block run for the filter model
* ============================================================================
* Each OTA works open loop into the loads of its filter position, with a DC
* servo on its differential output so that its own offset is nulled. The
* servo pole sits near 1e-10 Hz, so every AC figure is open loop.

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 dc {vdd} ac 0
een   en_level 0 vdd 0 1
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

xctrl en mode 0 0 0 0 0 en_i en_b full full_b t4 t3 t2 t1 t0 vdd 0 ctrl
xbias en_i en_b full full_b vbp vcm vdd 0 bias

* ---- common mode of the virtual grounds ---------------------------------------------
* x1 sits at the conductance-weighted mean of vcm (through R1 and the source),
* y1 (through RQ) and the output (through R3), and x2 at y1, because C2 passes
* no DC. Both levels also carry the supply ripple that reaches vcm and the
* output CM, so the OTAs see the input CM, the CM load and the CM ripple of
* the filter.
vw1   w1 0 dc @WEIGHT1_FULL@
vwq   wq 0 dc @WEIGHTQ_FULL@
vw3   w3 0 dc @WEIGHT3_FULL@
bx1   x1cm 0 v = v(w1)*v(vcm) + v(wq)*0.5*(v(out1p)+v(out1m)) + v(w3)*0.5*(v(out2p)+v(out2m))
bx2   x2cm 0 v = 0.5*(v(out1p)+v(out1m))

* ---- differential drive and offset servo -------------------------------------------
* Each input is its CM level plus or minus half of dm less the servo. The
* servo output fb plus the held offset ofs is formed in series, and the inputs
* by stacked linear sources, which keep the DC sweep fast.
vdm   dm 0 dc 0 ac 1
efb1  fbx1 0 out1p out1m 1
rfb1  fbx1 fb1 1e9
cfb1  fb1  0   1
vofs1 fbo1 fb1 dc 0
efb2  fbx2 0 out2p out2m 1
rfb2  fbx2 fb2 1e9
cfb2  fb2  0   1
vofs2 fbo2 fb2 dc 0

ecm1p cm1p 0    x1cm 0 1
ecm1m cm1m 0    x1cm 0 1
edm1p dm1p cm1p dm   0 0.5
edm1m dm1m cm1m dm   0 -0.5
ein1p in1p dm1p fbo1 0 -0.5
ein1m in1m dm1m fbo1 0 0.5
ecm2p cm2p 0    x2cm 0 1
ecm2m cm2m 0    x2cm 0 1
edm2p dm2p cm2p dm   0 0.5
edm2m dm2m cm2m dm   0 -0.5
ein2p in2p dm2p fbo2 0 -0.5
ein2m in2m dm2m fbo2 0 0.5

* ---- OTAs, cmo joined to cmi as in the filter --------------------------------------
xota1 in1p in1m out1p out1m vbp cm1 cm1 vdd 0 ota
xota2 in2p in2m out2p out2m vbp cm2 cm2 vdd 0 ota

* output probes, excited only for the output impedance
iz1   out1m out1p dc 0 ac 0
iz2   out2m out2p dc 0 ac 0

* ---- loads of the two positions ---------------------------------------------------------
* OTA1 drives RQ to x1, R2 to x2 and C1, OTA2 drives R3 to x1, the next
* stage's R1 to vcm, C2 and 2 pF, each resistor to the DC level of the node
* that it ends on.
rq1p  out1p x1cm @RQ_FULL@
rq1m  out1m x1cm @RQ_FULL@
r21p  out1p x2cm @R2_FULL@
r21m  out1m x2cm @R2_FULL@
c1p   out1p 0    @CLOAD1@
c1m   out1m 0    @CLOAD1@
r32p  out2p x1cm @R3_FULL@
r32m  out2m x1cm @R3_FULL@
rn2p  out2p vcm  @RN_FULL@
rn2m  out2m vcm  @RN_FULL@
c2p   out2p 0    @CLOAD2@
c2m   out2m 0    @CLOAD2@

.control
set wr_singlescale
set wr_vecnames
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
    alter rq1p @RQ_LP@
    alter rq1m @RQ_LP@
    alter r21p @R2_LP@
    alter r21m @R2_LP@
    alter r32p @R3_LP@
    alter r32m @R3_LP@
    alter rn2p @RN_LP@
    alter rn2m @RN_LP@
    alter vw1 dc=@WEIGHT1_LP@
    alter vwq dc=@WEIGHTQ_LP@
    alter vw3 dc=@WEIGHT3_LP@
  end

  * offset of each OTA, then the servo opened for the static transfer, which
  * the full-mode THD alone uses
  op
  let offset1 = v(fb1)
  let offset2 = v(fb2)
  echo "offset1_{$tag}_v = $&offset1"
  echo "offset2_{$tag}_v = $&offset2"
  if $full = 1
    alter vofs1 dc=$&offset1
    alter vofs2 dc=$&offset2
    alter efb1 gain=0
    alter efb2 gain=0
    dc vdm -2.5m 2.5m 50u
    let y1 = v(out1p) - v(out1m)
    let y2 = v(out2p) - v(out2m)
    wrdata static_{$tag}.txt y1 y2
    alter efb1 gain=1
    alter efb2 gain=1
    alter vofs1 dc=0
    alter vofs2 dc=0
  end

  * open loop
  ac dec 40 100 100meg
  let a1 = v(out1p) - v(out1m)
  let a2 = v(out2p) - v(out2m)
  let y1 = i(ein1m) - i(ein1p)
  let y2 = i(ein2m) - i(ein2p)
  wrdata openloop_{$tag}.txt real(a1) imag(a1) real(a2) imag(a2) real(y1) imag(y1) real(y2) imag(y2)

  * supply to differential output, with the input at ac ground
  alter vdm acmag=0
  alter vsup acmag=1
  ac dec 10 1k 1meg
  let s1 = v(out1p) - v(out1m)
  let s2 = v(out2p) - v(out2m)
  wrdata supply_{$tag}.txt real(s1) imag(s1) real(s2) imag(s2)
  alter vdm acmag=1
  alter vsup acmag=0

  * output impedance per side, DM, input at ac ground
  alter vdm acmag=0
  alter iz1 acmag=1
  alter iz2 acmag=1
  ac dec 40 100 100meg
  let z1 = (v(out1p) - v(out1m))/2
  let z2 = (v(out2p) - v(out2m))/2
  wrdata output_{$tag}.txt real(z1) imag(z1) real(z2) imag(z2)
  alter vdm acmag=1
  alter iz1 acmag=0
  alter iz2 acmag=0

  * input-referred noise of each position
  noise v(out1p,out1m) vdm dec 20 1k 400k
  setplot previous
  wrdata noise1_{$tag}.txt inoise_spectrum
  noise v(out2p,out2m) vdm dec 20 1k 400k
  setplot previous
  wrdata noise2_{$tag}.txt inoise_spectrum
end
.endc
.end
