* ----------------------------------------------------------------------------
* ota.sp   OTA-alone open loop, CM gain, noise and current
* ----------------------------------------------------------------------------

.include benches/ota_fixture.spice

.option num_threads=1

.control
save all

* ---- operating point, both modes ----------------------------------------------
op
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
