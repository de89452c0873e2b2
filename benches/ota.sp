* ----------------------------------------------------------------------------
* ota.sp   OTA-alone open loop, CM gain, noise and current
* ----------------------------------------------------------------------------

* ---- supplies -------------------------------------------------------------------
* Each OTA has its own supply source so that its current is read alone.
vdd       vdd    0  {vdd}
vdd_full  vddf   0  {vdd}
vdd_lp    vddl   0  {vdd}

* ---- bias stand-in, 4*I_u into a diode of four load units -----------------------
* The bias block servos one unit to I_u with its drain near the trip level. This
* diode sits at VSD = VSG instead, so the load units here carry slightly more
* than the servo would give them.
.param iu_full=8u iu_lp=2u
ibias_f   vbp_f  0  {4*iu_full}
ibias_l   vbp_l  0  {4*iu_lp}
xbias_f0  vbp_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_f1  vbp_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_f2  vbp_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_f3  vbp_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_l0  vbp_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_l1  vbp_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_l2  vbp_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_l3  vbp_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58

* ---- trip level replica, one unit inverter with gate on drain -------------------
xrepn_f   vcm_f  vcm_f  0    0    sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrepp_f   vcm_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xrepn_l   vcm_l  vcm_l  0    0    sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrepp_l   vcm_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
etrip_f   trip_f 0  vcm_f  0  1
etrip_l   trip_l 0  vcm_l  0  1

* ---- test inputs ------------------------------------------------------------------
* Both AC sources run at once: DM shows only in outp - outm and CM only in
* their mean, by symmetry.
vdm_f     dm_f   0  dc 0 ac 1
vcm_in_f  cmx_f  0  dc 0 ac 1
vdm_l     dm_l   0  dc 0 ac 1
vcm_in_l  cmx_l  0  dc 0 ac 1

* DC servo on the differential output, open above a few nHz
efb_f     fbx_f  0  outp_f  outm_f  1
rfb_f     fbx_f  fb_f  1e9
cfb_f     fb_f   0  1
efb_l     fbx_l  0  outp_l  outm_l  1
rfb_l     fbx_l  fb_l  1e9
cfb_l     fb_l   0  1

binp_f    inp_f  0  v = v(vcm_f) + v(cmx_f) + 0.5*v(dm_f) - 0.5*v(fb_f)
binm_f    inm_f  0  v = v(vcm_f) + v(cmx_f) - 0.5*v(dm_f) + 0.5*v(fb_f)
binp_l    inp_l  0  v = v(vcm_l) + v(cmx_l) + 0.5*v(dm_l) - 0.5*v(fb_l)
binm_l    inm_l  0  v = v(vcm_l) + v(cmx_l) - 0.5*v(dm_l) + 0.5*v(fb_l)

* ---- OTAs under test, cmo joined to cmi -----------------------------------------
xota_f    inp_f  inm_f  outp_f  outm_f  vbpo_f cm_f  cm_f  vddf  0  ota
xota_l    inp_l  inm_l  outp_l  outm_l  vbpo_l cm_l  cm_l  vddl  0  ota

* vbp probes, excited only in the last AC run
vprobe_f  vbp_f  vbpo_f  dc 0 ac 0
vprobe_l  vbp_l  vbpo_l  dc 0 ac 0

* ---- loads, RQ || R2 to the trip level and 5 pF per side --------------------------
* The two resistors meet at a DM virtual ground that is held at the trip level
* only at DC, so they load DM fully and leave the CM gain unloaded, its worst case.
rlp_f     outp_f mid_f  12.4k
rlm_f     outm_f mid_f  12.4k
rmid_f    mid_f  trip_f 1e9
clp_f     outp_f 0      5p
clm_f     outm_f 0      5p
rlp_l     outp_l mid_l  49.6k
rlm_l     outm_l mid_l  49.6k
rmid_l    mid_l  trip_l 1e9
clp_l     outp_l 0      5p
clm_l     outm_l 0      5p

.option num_threads=1

.control
save all

* ---- operating point, both modes ----------------------------------------------
* The unit counts below follow ip/ota.spice: eight load units on n1, six on fp
* and thirteen on each output.
op
let legs = 13
let ota_idd_full_ua  = -i(vdd_full)*1e6
let ota_idd_lp_ua    = -i(vdd_lp)*1e6
let ota_trip_full_v  = v(vcm_f)
let ota_trip_lp_v    = v(vcm_l)
let ota_vbp_full_v   = v(vbp_f)
let ota_vbp_lp_v     = v(vbp_l)
let ota_outcm_full_v = 0.5*(v(outp_f)+v(outm_f))
let ota_outcm_lp_v   = 0.5*(v(outp_l)+v(outm_l))
let ota_n1cm_full_v  = 0.5*(v(xota_f.n1p)+v(xota_f.n1m))
let ota_n1cm_lp_v    = 0.5*(v(xota_l.n1p)+v(xota_l.n1m))
let ota_leg_full_ua  = legs*@m.xota_f.xlp_out_0.msky130_fd_pr__pfet_01v8[id]*1e6
let ota_leg_lp_ua    = legs*@m.xota_l.xlp_out_0.msky130_fd_pr__pfet_01v8[id]*1e6
let ota_unit_full_ua = @m.xota_f.xlp_out_0.msky130_fd_pr__pfet_01v8[id]*1e6
let ota_unit_lp_ua   = @m.xota_l.xlp_out_0.msky130_fd_pr__pfet_01v8[id]*1e6

* Swing headroom at the quiescent VDS(sat), output at its CM level -+ 0.2 V
let vdsat_n = @m.xota_f.xmp_out.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_p = abs(@m.xota_f.xlp_out_0.msky130_fd_pr__pfet_01v8[vdsat])
let ota_bottom_margin_mv = (ota_outcm_full_v - 0.2 - vdsat_n)*1e3
let ota_top_margin_mv    = ($&vdd - ota_outcm_full_v - 0.2 - vdsat_p)*1e3

* Gate capacitance on vbp, from cgg of one unit per node times its count
let cu_n1  = @m.xota_f.xlp_main_0.msky130_fd_pr__pfet_01v8[cgg]
let cu_fp  = @m.xota_f.xlp_inv_0.msky130_fd_pr__pfet_01v8[cgg]
let cu_out = @m.xota_f.xlp_out_0.msky130_fd_pr__pfet_01v8[cgg]
let ota_vbp_cgg_full_pf = 2*(8*cu_n1 + 6*cu_fp + legs*cu_out)*1e12
let cu_n1  = @m.xota_l.xlp_main_0.msky130_fd_pr__pfet_01v8[cgg]
let cu_fp  = @m.xota_l.xlp_inv_0.msky130_fd_pr__pfet_01v8[cgg]
let cu_out = @m.xota_l.xlp_out_0.msky130_fd_pr__pfet_01v8[cgg]
let ota_vbp_cgg_lp_pf = 2*(8*cu_n1 + 6*cu_fp + legs*cu_out)*1e12

echo "ota_idd_full_ua = $&ota_idd_full_ua"
echo "ota_idd_lp_ua = $&ota_idd_lp_ua"
echo "ota_trip_full_v = $&ota_trip_full_v"
echo "ota_trip_lp_v = $&ota_trip_lp_v"
echo "ota_vbp_full_v = $&ota_vbp_full_v"
echo "ota_vbp_lp_v = $&ota_vbp_lp_v"
echo "ota_outcm_full_v = $&ota_outcm_full_v"
echo "ota_outcm_lp_v = $&ota_outcm_lp_v"
echo "ota_n1cm_full_v = $&ota_n1cm_full_v"
echo "ota_n1cm_lp_v = $&ota_n1cm_lp_v"
echo "ota_leg_full_ua = $&ota_leg_full_ua"
echo "ota_leg_lp_ua = $&ota_leg_lp_ua"
echo "ota_unit_full_ua = $&ota_unit_full_ua"
echo "ota_unit_lp_ua = $&ota_unit_lp_ua"
echo "ota_bottom_margin_mv = $&ota_bottom_margin_mv"
echo "ota_top_margin_mv = $&ota_top_margin_mv"
echo "ota_vbp_cgg_full_pf = $&ota_vbp_cgg_full_pf"
echo "ota_vbp_cgg_lp_pf = $&ota_vbp_cgg_lp_pf"

* ---- open loop and CM gain ------------------------------------------------------
ac dec 20 1 1e9
let adm_f = v(outp_f)-v(outm_f)
let adm_l = v(outp_l)-v(outm_l)
let acm_f = 0.5*(v(outp_f)+v(outm_f))
let acm_l = 0.5*(v(outp_l)+v(outm_l))
let adb_f = db(adm_f)
let adb_l = db(adm_l)
let aph_f = cph(adm_f)*180/pi
let aph_l = cph(adm_l)*180/pi
let a1db_f = db(v(xota_f.n1p)-v(xota_f.n1m))
let a1db_l = db(v(xota_l.n1p)-v(xota_l.n1m))
meas ac ota_a1_full_db find a1db_f at=1
meas ac ota_a1_lp_db find a1db_l at=1
meas ac ota_a0_full_db find adb_f at=1
meas ac ota_a0_lp_db find adb_l at=1
meas ac ota_cm_gain_full find acm_f at=1
meas ac ota_cm_gain_lp find acm_l at=1
meas ac unity_full_hz when adb_f=0
meas ac unity_lp_hz when adb_l=0
meas ac phase_full_deg find aph_f at=unity_full_hz
meas ac phase_lp_deg find aph_l at=unity_lp_hz
let ota_unity_full_mhz = unity_full_hz/1e6
let ota_unity_lp_mhz   = unity_lp_hz/1e6
let ota_pm_full_deg    = 180+phase_full_deg
let ota_pm_lp_deg      = 180+phase_lp_deg
echo "ota_unity_full_mhz = $&ota_unity_full_mhz"
echo "ota_unity_lp_mhz = $&ota_unity_lp_mhz"

* GBW as |A|.f at each mode's nominal cutoff, where the gain falls at 20 dB
* per decade. The unity crossings above sit past the Miller zero.
meas ac ota_a_cut_full_db find adb_f at=400e3
meas ac ota_a_cut_lp_db find adb_l at=100e3
let ota_gbw_full_mhz = 10^(ota_a_cut_full_db/20)*0.4
let ota_gbw_lp_mhz   = 10^(ota_a_cut_lp_db/20)*0.1
echo "ota_gbw_full_mhz = $&ota_gbw_full_mhz"
echo "ota_gbw_lp_mhz = $&ota_gbw_lp_mhz"
echo "ota_pm_full_deg = $&ota_pm_full_deg"
echo "ota_pm_lp_deg = $&ota_pm_lp_deg"

* ---- input noise, 1 kHz to 400 kHz ------------------------------------------------
* The figure is the density averaged over the band, sqrt(total^2/399 kHz).
* Groups add both sides of the OTA in power. Units on one node share their bias,
* so a group is its unit's power times the count.
foreach full 1 0
  if $full = 1
    set tag = full
    set side = f
  else
    set tag = lp
    set side = l
  end
  noise v(outp_{$side},outm_{$side}) vdm_{$side} dec 20 1k 400k 1
  let band = sqrt(399e3)
  let total = inoise_total/band*1e9
  echo "ota_noise_{$tag}_nv = $&total"
  let pl = inoise_total.m.xota_{$side}.xlp_main_0.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_main_0.msky130_fd_pr__pfet_01v8^2
  let part = sqrt(3*pl)/band*1e9
  echo "ota_noise_{$tag}_load_main_nv = $&part"
  let pl = inoise_total.m.xota_{$side}.xlp_ff_0.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_ff_0.msky130_fd_pr__pfet_01v8^2
  let part = sqrt(3*pl)/band*1e9
  echo "ota_noise_{$tag}_load_ff_nv = $&part"
  let pl = inoise_total.m.xota_{$side}.xlp_inv_0.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_inv_0.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlp_dio_0.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_dio_0.msky130_fd_pr__pfet_01v8^2
  let part = sqrt(3*pl)/band*1e9
  echo "ota_noise_{$tag}_load_minus1_nv = $&part"
  let pl = inoise_total.m.xota_{$side}.xlp_cmd_0.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_cmd_0.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlp_cmx_0.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_cmx_0.msky130_fd_pr__pfet_01v8^2
  let part = sqrt(pl)/band*1e9
  echo "ota_noise_{$tag}_load_cm_nv = $&part"
  let part = sqrt(inoise_total.m.xota_{$side}.xmp_main.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_main.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmp_ff.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_ff.msky130_fd_pr__nfet_01v8_lvt^2)/band*1e9
  echo "ota_noise_{$tag}_nmos_signal_nv = $&part"
  let part = sqrt(inoise_total.m.xota_{$side}.xmp_inv.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_inv.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmp_dio.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_dio.msky130_fd_pr__nfet_01v8_lvt^2)/band*1e9
  echo "ota_noise_{$tag}_nmos_minus1_nv = $&part"
  let part = sqrt(inoise_total.m.xota_{$side}.xmp_cmd.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_cmd.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmp_cmx.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_cmx.msky130_fd_pr__nfet_01v8_lvt^2)/band*1e9
  echo "ota_noise_{$tag}_nmos_cm_nv = $&part"
  let part = inoise_total.m.xota_{$side}.xlp_main_0.msky130_fd_pr__pfet_01v8.1overf/inoise_total.m.xota_{$side}.xlp_main_0.msky130_fd_pr__pfet_01v8
  echo "ota_noise_{$tag}_load_flicker_ratio = $&part"
end

* ---- vbp load seen by the bias, 100 kHz ---------------------------------------
* The probe current also carries the drain coupling of the loads, so this runs
* about 10 % above the cgg sum. The diode in series (1.3 kohm in full mode,
* about 5 kohm in low-power mode) is small against the 150 kohm of the load.
alter vdm_f acmag=0
alter vcm_in_f acmag=0
alter vdm_l acmag=0
alter vcm_in_l acmag=0
alter vprobe_f acmag=1
alter vprobe_l acmag=1
ac lin 1 100k 100k
let ota_vbp_cap_full_pf = abs(imag(i(vprobe_f)))/(2*pi*100e3)*1e12
let ota_vbp_cap_lp_pf   = abs(imag(i(vprobe_l)))/(2*pi*100e3)*1e12
echo "ota_vbp_cap_full_pf = $&ota_vbp_cap_full_pf"
echo "ota_vbp_cap_lp_pf = $&ota_vbp_cap_lp_pf"
.endc
.end
