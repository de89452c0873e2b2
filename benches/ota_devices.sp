* ----------------------------------------------------------------------------
* ota_devices.sp   OTA unit currents, headroom, vbp load and noise split
* ----------------------------------------------------------------------------

* Device probes follow the schematic's instance names, so this deck runs
* with --schematic only.
.include benches/ota_fixture.spice

.option num_threads=1

.control
save all

* ---- operating point, both modes ----------------------------------------------
* The counts below follow ip/ota.spice: four main and four feedforward load
* units on n1, four inverter and four diode units on fp, and nine on each
* output. A load unit is the sum of its four fingers.
op
let legs = 9
let ota_outcm_full_v = 0.5*(v(outp_f)+v(outm_f))
let unit_f = @m.xota_f.xlp_out_0a.msky130_fd_pr__pfet_01v8[id] + @m.xota_f.xlp_out_0b.msky130_fd_pr__pfet_01v8[id] + @m.xota_f.xlp_out_0c.msky130_fd_pr__pfet_01v8[id] + @m.xota_f.xlp_out_0d.msky130_fd_pr__pfet_01v8[id]
let unit_l = @m.xota_l.xlp_out_0a.msky130_fd_pr__pfet_01v8[id] + @m.xota_l.xlp_out_0b.msky130_fd_pr__pfet_01v8[id] + @m.xota_l.xlp_out_0c.msky130_fd_pr__pfet_01v8[id] + @m.xota_l.xlp_out_0d.msky130_fd_pr__pfet_01v8[id]
let ota_leg_full_ua  = legs*unit_f*1e6
let ota_leg_lp_ua    = legs*unit_l*1e6
let ota_unit_full_ua = unit_f*1e6
let ota_unit_lp_ua   = unit_l*1e6

* Swing headroom at the quiescent VDS(sat), output at its CM level -+ 0.2 V
let vdsat_n = @m.xota_f.xmp_out_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_p = abs(@m.xota_f.xlp_out_0b.msky130_fd_pr__pfet_01v8[vdsat])
let ota_bottom_margin_mv = (ota_outcm_full_v - 0.2 - vdsat_n)*1e3
let ota_top_margin_mv    = ($&vdd - ota_outcm_full_v - 0.2 - vdsat_p)*1e3

* Gate capacitance on vbp, from cgg of one inner finger per node times the
* finger count
let fingers = 4
let cu_n1  = @m.xota_f.xlp_main_0b.msky130_fd_pr__pfet_01v8[cgg]
let cu_fp  = @m.xota_f.xlp_inv_0b.msky130_fd_pr__pfet_01v8[cgg]
let cu_out = @m.xota_f.xlp_out_0b.msky130_fd_pr__pfet_01v8[cgg]
let ota_vbp_cgg_full_pf = 2*fingers*(8*cu_n1 + 8*cu_fp + legs*cu_out)*1e12
let cu_n1  = @m.xota_l.xlp_main_0b.msky130_fd_pr__pfet_01v8[cgg]
let cu_fp  = @m.xota_l.xlp_inv_0b.msky130_fd_pr__pfet_01v8[cgg]
let cu_out = @m.xota_l.xlp_out_0b.msky130_fd_pr__pfet_01v8[cgg]
let ota_vbp_cgg_lp_pf = 2*fingers*(8*cu_n1 + 8*cu_fp + legs*cu_out)*1e12

echo "ota_leg_full_ua = $&ota_leg_full_ua"
echo "ota_leg_lp_ua = $&ota_leg_lp_ua"
echo "ota_unit_full_ua = $&ota_unit_full_ua"
echo "ota_unit_lp_ua = $&ota_unit_lp_ua"
echo "ota_bottom_margin_mv = $&ota_bottom_margin_mv"
echo "ota_top_margin_mv = $&ota_top_margin_mv"
echo "ota_vbp_cgg_full_pf = $&ota_vbp_cgg_full_pf"
echo "ota_vbp_cgg_lp_pf = $&ota_vbp_cgg_lp_pf"

* ---- input noise, 1 kHz to 400 kHz ------------------------------------------------
* The figure is the density averaged over the band, sqrt(total^2/399 kHz).
* Groups add both sides of the OTA in power. Fingers on one node share their
* bias, so a group is one finger's power times its finger count per side.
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
  let pl = inoise_total.m.xota_{$side}.xlp_main_0b.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_main_0b.msky130_fd_pr__pfet_01v8^2
  let part = sqrt(16*pl)/band*1e9
  echo "ota_noise_{$tag}_load_main_nv = $&part"
  let pl = inoise_total.m.xota_{$side}.xlp_ff_0b.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_ff_0b.msky130_fd_pr__pfet_01v8^2
  let part = sqrt(16*pl)/band*1e9
  echo "ota_noise_{$tag}_load_ff_nv = $&part"
  let pl = inoise_total.m.xota_{$side}.xlp_inv_0b.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_inv_0b.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlp_dio_0b.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_dio_0b.msky130_fd_pr__pfet_01v8^2
  let part = sqrt(16*pl)/band*1e9
  echo "ota_noise_{$tag}_load_minus1_nv = $&part"
  let pl = inoise_total.m.xota_{$side}.xlp_cmd_0b.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_cmd_0b.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlp_cmx_0b.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xota_{$side}.xlm_cmx_0b.msky130_fd_pr__pfet_01v8^2
  let part = sqrt(4*pl)/band*1e9
  echo "ota_noise_{$tag}_load_cm_nv = $&part"
  let part = sqrt(8*(inoise_total.m.xota_{$side}.xmp_main_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_main_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmp_ff_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_ff_0.msky130_fd_pr__nfet_01v8_lvt^2))/band*1e9
  echo "ota_noise_{$tag}_nmos_signal_nv = $&part"
  let part = sqrt(8*(inoise_total.m.xota_{$side}.xmp_inv_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_inv_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmp_dio_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_dio_0.msky130_fd_pr__nfet_01v8_lvt^2))/band*1e9
  echo "ota_noise_{$tag}_nmos_minus1_nv = $&part"
  let part = sqrt(2*(inoise_total.m.xota_{$side}.xmp_cmd_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_cmd_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmp_cmx_0.msky130_fd_pr__nfet_01v8_lvt^2 + inoise_total.m.xota_{$side}.xmm_cmx_0.msky130_fd_pr__nfet_01v8_lvt^2))/band*1e9
  echo "ota_noise_{$tag}_nmos_cm_nv = $&part"
  let part = inoise_total.m.xota_{$side}.xlp_main_0b.msky130_fd_pr__pfet_01v8.1overf/inoise_total.m.xota_{$side}.xlp_main_0b.msky130_fd_pr__pfet_01v8
  echo "ota_noise_{$tag}_load_flicker_ratio = $&part"
end

.endc
.end
