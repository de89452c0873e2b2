bias testbench: start-up on a supply ramp, modes and power-down
* ============================================================================
* bias.sp   bias start-up, mode and power-down testbench
* ============================================================================
.option num_threads=1

* ---- timeline -------------------------------------------------------------------
* The measurement windows in .control are typed in seconds and must follow
* these times.
.param tramp  = 20u     $ vdd ramp from 0 V, en high, full mode
.param tstep1 = 60u     $ vcm load node up 50 mV
.param tmode  = 80u     $ full falls, low-power mode
.param tstep2 = 100u    $ vcm load node back
.param toff   = 115u    $ en falls, power-down
.param ton    = 145u    $ en rises, low-power mode, run ends at 175 us
.param tedge  = 2n
.param rdrive = 2k      $ logic output resistance

* The slow corner runs at vdd = 1.14 V, so the start is taken 1 mV below the
* end of its ramp there.
.param vstart = {min(1.14, vdd - 1m)}

* ---- supply and controls ---------------------------------------------------------
vsupply vdd      0  pwl(0 0 {tramp} {vdd})
vibias  vdd      vddb 0
vstartl start    0  {vstart}

ven     en_s     0  pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+tedge} 0 {ton} 0 {ton+tedge} {vdd})
venb    en_b_s   0  pwl(0 0 {toff} 0 {toff+tedge} {vdd} {ton} {vdd} {ton+tedge} 0)
vfull   full_s   0  pwl(0 0 {tramp} {vdd} {tmode} {vdd} {tmode+tedge} 0)
vfullb  full_b_s 0  pwl(0 0 {tmode} 0 {tmode+tedge} {vdd})
rden    en_s     en      {rdrive}
rdenb   en_b_s   en_b    {rdrive}
rdfull  full_s   full    {rdrive}
rdfullb full_b_s full_b  {rdrive}

* ---- device under test -------------------------------------------------------------
xbias en en_b full full_b vbp vcm vddb 0 bias

* PMOS load gates of two OTAs, 108 units of w/l = 100/0.5 as nine groups of twelve
.subckt loadgates g vdd
xg0  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg1  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg2  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg3  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg4  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg5  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg6  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg7  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg8  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg9  vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg10 vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xg11 vdd g vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
.ends loadgates
xload0 vbp vdd loadgates
xload1 vbp vdd loadgates
xload2 vbp vdd loadgates
xload3 vbp vdd loadgates
xload4 vbp vdd loadgates
xload5 vbp vdd loadgates
xload6 vbp vdd loadgates
xload7 vbp vdd loadgates
xload8 vbp vdd loadgates

* load unit probe, drain held at 0.5 V
xmunit unitd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
viunit unitd 0 0.5

* vcm load, grounded in power-down
vcmnode cmnode 0 pwl(0 0.5 {tstep1} 0.5 {tstep1+100n} 0.55 {tstep2} 0.55 {tstep2+100n} 0.5
+                    {toff} 0.5 {toff+tedge} 0 {ton} 0 {ton+tedge} 0.5)
rcmload vcm cmnode 15k

* ---- resistor-set reference --------------------------------------------------------
* Same NMOS pair and resistor as the bias core, with ideal mirrors. The second
* drain is held at the first, and a 1 uA pulse leaves the zero-current state.
* The sizes must follow xmn1, xmn2 and xrref of ip/bias.spice.
xfix1  fixg  fixg 0      0 sky130_fd_pr__nfet_01v8_lvt w=24  l=2 ad=6.96  as=6.96  pd=48.58  ps=48.58
xfix2  fixd  fixg fixr   0 sky130_fd_pr__nfet_01v8_lvt w=192 l=2 ad=55.68 as=55.68 pd=384.58 ps=384.58
xfixr  fixr  0    0        sky130_fd_pr__res_high_po   w=0.69 l=20.4
efixd  fixe  0    fixg 0 1
vfixd  fixe  fixd 0
ffix   0     fixg vfixd 1
ikick  0     fixg pulse(0 1u 0.1u 0.1u 0.1u 1u 1)

* ---- reference current readout -----------------------------------------------------
* The drawn bias is simulated from its extraction, whose devices carry
* layout names, so the reference current is read from the voltage on rref.
* A resistor of xrref's size takes the same voltage and its current is read.
erref  rrefs 0    xbias.rref 0 1
vrref  rrefs rrefr 0
xrrefr rrefr 0    0        sky130_fd_pr__res_high_po   w=0.69 l=20.4

* ---- run -------------------------------------------------------------------------
* Settled values are window means of a transient resampled on a 20 ns grid,
* so index = time / 20 ns.
.control
save vdd vbp vcm start xbias.pgate xbias.rref xbias.rep xbias.kick
save vibias#branch viunit#branch vfixd#branch vrref#branch
tran 20n 175u 0 50n
linearize
let step   = 20n
let npts   = length(time)
let iref   = vrref#branch
let iset   = vfixd#branch
let iunit  = viunit#branch
let idd    = vibias#branch
let vsink  = v(xbias.pgate) - v(xbias.rref)
let miss   = abs(iref - iset) - 0.1*abs(iset)

* settling windows
let full1 = floor(50u/step)
let full2 = floor(58u/step)
let step1 = floor(68u/step)
let step2 = floor(70u/step)
let lp1   = floor(96u/step)
let lp2   = floor(98u/step)
let lp3   = floor(108u/step)
let lp4   = floor(110u/step)
let pd1   = floor(138u/step)
let pd2   = floor(143u/step)

* ramp reaching vstart
let k = 0
let kstart = -1
while k < npts
  if v(vdd)[k] >= v(start)[k]
    let kstart = k
    break
  end
  let k = k + 1
end

* The reference is judged against the resistor-set value, not its own final
* value. A final miss prints twice the run length.
let kend = floor(78u/step)
let k = kend
let kbad = 0
while k > 0
  if miss[k] > 0
    let kbad = k
    break
  end
  let k = k - 1
end
if kstart < 0
  let start_us = 2e6*time[npts-1]
else
  if kbad = kend
    let start_us = 2e6*time[npts-1]
  else
    let start_us = 1e6*(time[kbad] - time[kstart])
    if start_us < 0
      let start_us = 0
    end
  end
end
let vdd_ref_ok_v = v(vdd)[kbad+1]
let start_fast_ramp_us = start_us
set fast_ramp = "$&start_fast_ramp_us"
echo "start_fast_ramp_us = $&start_fast_ramp_us"
echo "vdd_ref_ok_v = $&vdd_ref_ok_v"

* wake from en in low-power mode
let kon  = floor(145u/step)
let kend = npts - 2
let k = kend
let kbad = 0
while k > kon
  if miss[k] > 0
    let kbad = k
    break
  end
  let k = k - 1
end
if kbad = kend
  let en_start_us = 2e6*time[npts-1]
else
  let en_start_us = 1e6*(time[kbad] - time[kon])
  if en_start_us < 0
    let en_start_us = 0
  end
end
echo "en_start_us = $&en_start_us"

* full mode
let iset_ua            = 1e6*mean(iset[full1,full2])
let iref_full_ua       = 1e6*mean(iref[full1,full2])
let iref_ratio_full    = iref_full_ua/iset_ua
let iu_full_ua         = 1e6*mean(iunit[full1,full2])
let iu_ratio_full      = iu_full_ua/iref_full_ua
let vbp_full_v         = mean(v(vbp)[full1,full2])
let vds_leg_min_full_v = vecmin(v(xbias.rep)[full1,full2])
let vds_ref_sink_full_v = mean(vsink[full1,full2])
let vres_full_mv       = 1e3*mean(v(xbias.rref)[full1,full2])
let vcm_full_v         = mean(v(vcm)[full1,full2])
let dvcm               = mean(v(vcm)[step1,step2]) - vcm_full_v
let vcm_rout_full_kohm = 15*dvcm/(0.05 - dvcm)
let idd_bias_full_ua   = 1e6*mean(idd[full1,full2])
let kick_full_mv       = 1e3*mean(v(xbias.kick)[full1,full2])
echo "iset_ua = $&iset_ua"
echo "iref_full_ua = $&iref_full_ua"
echo "iref_ratio_full = $&iref_ratio_full"
echo "iu_full_ua = $&iu_full_ua"
echo "iu_ratio_full = $&iu_ratio_full"
echo "vbp_full_v = $&vbp_full_v"
echo "vds_leg_min_full_v = $&vds_leg_min_full_v"
echo "vds_ref_sink_full_v = $&vds_ref_sink_full_v"
echo "vres_full_mv = $&vres_full_mv"
echo "vcm_full_v = $&vcm_full_v"
echo "vcm_rout_full_kohm = $&vcm_rout_full_kohm"
echo "idd_bias_full_ua = $&idd_bias_full_ua"
echo "kick_full_mv = $&kick_full_mv"

* low-power mode
let iref_lp_ua         = 1e6*mean(iref[lp3,lp4])
let iref_ratio_lp      = iref_lp_ua/iset_ua
let iu_lp_ua           = 1e6*mean(iunit[lp3,lp4])
let iu_ratio_lp        = iu_lp_ua/iref_lp_ua
let vbp_lp_v           = mean(v(vbp)[lp3,lp4])
let vds_leg_min_lp_v   = vecmin(v(xbias.rep)[lp3,lp4])
let vds_ref_sink_lp_v  = mean(vsink[lp3,lp4])
let vcm_lp_v           = mean(v(vcm)[lp3,lp4])
let dvcm               = mean(v(vcm)[lp1,lp2]) - vcm_lp_v
let vcm_rout_lp_kohm   = 15*dvcm/(0.05 - dvcm)
let idd_bias_lp_ua     = 1e6*mean(idd[lp3,lp4])
echo "iref_lp_ua = $&iref_lp_ua"
echo "iref_ratio_lp = $&iref_ratio_lp"
echo "iu_lp_ua = $&iu_lp_ua"
echo "iu_ratio_lp = $&iu_ratio_lp"
echo "vbp_lp_v = $&vbp_lp_v"
echo "vds_leg_min_lp_v = $&vds_leg_min_lp_v"
echo "vds_ref_sink_lp_v = $&vds_ref_sink_lp_v"
echo "vcm_lp_v = $&vcm_lp_v"
echo "vcm_rout_lp_kohm = $&vcm_rout_lp_kohm"
echo "idd_bias_lp_ua = $&idd_bias_lp_ua"
let iu_mode_ratio      = iu_full_ua/iu_lp_ua
echo "iu_mode_ratio = $&iu_mode_ratio"

* power-down
let idd_bias_pd_na     = 1e9*mean(idd[pd1,pd2])
let vbp_pd_v           = mean(v(vbp)[pd1,pd2])
echo "idd_bias_pd_na = $&idd_bias_pd_na"
echo "vbp_pd_v = $&vbp_pd_v"

* ---- slow supply ramp ---------------------------------------------------------------
* A start-up that relies on a fast edge fails on a slow supply, so the ramp is
* repeated over 1 ms with en high and full mode throughout. The reference is
* judged as above, from vstart to 50 us after the ramp ends.
let vend = v(vdd)[npts-1]
alter @vsupply[pwl] = [ 0 0 1m $&vend ]
alter @ven[pwl]     = [ 0 0 1m $&vend ]
alter @venb[pwl]    = [ 0 0 2m 0 ]
alter @vfull[pwl]   = [ 0 0 1m $&vend ]
alter @vfullb[pwl]  = [ 0 0 2m 0 ]
tran 0.2u 1.05m 0 0.2u
linearize
let npts  = length(time)
let iref  = vrref#branch
let iset  = vfixd#branch
let miss  = abs(iref - iset) - 0.1*abs(iset)
let vtop  = v(start)[0]
let k = 0
let kstart = -1
while k < npts
  if v(vdd)[k] >= vtop
    let kstart = k
    break
  end
  let k = k + 1
end
let k = npts - 1
let kbad = -1
while k > 0
  if miss[k] > 0
    let kbad = k
    break
  end
  let k = k - 1
end
if kstart < 0
  let start_slow_ramp_us = 2e6*time[npts-1]
else
  if kbad = npts - 1
    let start_slow_ramp_us = 2e6*time[npts-1]
  else
    let start_slow_ramp_us = 1e6*(time[kbad+1] - time[kstart])
    if start_slow_ramp_us < 0
      let start_slow_ramp_us = 0
    end
  end
end
echo "start_slow_ramp_us = $&start_slow_ramp_us"
let start_us = max($fast_ramp, start_slow_ramp_us)
echo "start_us = $&start_us"
.endc
.end
