mismatch: filter gain, OTA gain and output offset of one mismatch sample
* ============================================================================
* mismatch.sp   gain and offset of the filter under mismatch
* ============================================================================
* The first stage's cross-coupled CM pair turns the DM conductance of n1
* negative when its mismatch exceeds about a sixth of a unit's gm. A latched
* sample leaves the outputs stuck after the wake, so the gain from the
* transient falls far outside the passband window. The OTAs' gains in the
* closed filter mix in CM-to-DM conversion under mismatch, so a third OTA is
* measured alone in ac. The alone run carries the check on n1: with the cross
* pair drawn 1.5 units wide (tt, schematic) the OTA's DC gain reversed, while
* the closed filter still woke and held its gain within 0.08 dB.
.include ip/biquad.spice
.include benches/fixture.spice

* ---- supply and pins ----------------------------------------------------------
* en rises at 2 us in full mode, the input steps to 0.1 V at 25 us, the mode
* changes to low power at 45 us, and the input returns to zero at 75 us.
vsup  vdd 0 {vdd}
ven   en_level 0 dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
vmode mode_level 0 dc {vdd} pwl(0 {vdd} 45u {vdd} 45.002u 0)
xen   en_level en pin
xmode mode_level mode pin

* ---- filter, source and next stage --------------------------------------------------
vsig  sig 0 dc 0 ac 1 pwl(0 0 25u 0 25.1u 0.1 75u 0.1 75.1u 0)
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode 0 0 0 0 0 vdd 0 biquad
xnext outp outm vcm en mode vdd 0 nextstage

* ---- OTA alone ---------------------------------------------------------------------
* A third OTA with its own mismatch, biased from the filter's vbp and vcm so
* that it follows the mode. A DC servo on its differential output closes only
* below a few nHz, and its load is RQ || R2 of the mode and 5 pF per side.
evbp_a  vbp_a  0  xdut.xcore.vbp 0 1
vdm_a   dm_a   0  dc 0 ac 1
efb_a   fbx_a  0  outa_p outa_m 1
rfb_a   fbx_a  fb_a  1e9
cfb_a   fb_a   0  1
bina_p  ina_p  0  v = v(vcm) + 0.5*v(dm_a) - 0.5*v(fb_a)
bina_m  ina_m  0  v = v(vcm) - 0.5*v(dm_a) + 0.5*v(fb_a)
xalone  ina_p ina_m outa_p outa_m vbp_a cma cma vdd 0 ota
rla_p   outa_p mida 12.4k
rla_m   outa_m mida 12.4k
rmida   mida   vcm  1e9
cla_p   outa_p 0 5p
cla_m   outa_m 0 5p

.control
save v(outp) v(outm) v(inp) v(inm) v(outa_p) v(outa_m) v(dm_a) v(xalone.n1p) v(xalone.n1m)

* ---- large signal from the wake ------------------------------------------------------
tran 100n 100u
let vin  = v(inp)-v(inm)
let vout = v(outp)-v(outm)
meas tran out_zero_full find vout at=24u
meas tran in_zero_full  find vin  at=24u
meas tran out_step_full find vout at=44u
meas tran in_step_full  find vin  at=44u
meas tran out_step_lp   find vout at=74u
meas tran in_step_lp    find vin  at=74u
meas tran out_zero_lp   find vout at=99u
meas tran in_zero_lp    find vin  at=99u
let gain_full = (out_step_full-out_zero_full)/(in_step_full-in_zero_full)
let gain_lp   = (out_step_lp-out_zero_lp)/(in_step_lp-in_zero_lp)

* A gain that is zero or negative has no dB value, so it is printed as -100 dB.
let gain_full_db = -100
let gain_lp_db   = -100
if gain_full > 0
  let gain_full_db = db(gain_full)
end
if gain_lp > 0
  let gain_lp_db = db(gain_lp)
end
let gain_worst_db = gain_full_db
if abs(gain_lp_db) > abs(gain_full_db)
  let gain_worst_db = gain_lp_db
end
let offset_full_mv = out_zero_full*1e3
let offset_lp_mv   = out_zero_lp*1e3
let offset_worst_mv = abs(offset_full_mv)
if abs(offset_lp_mv) > offset_worst_mv
  let offset_worst_mv = abs(offset_lp_mv)
end
echo "gain_full_db = $&gain_full_db"
echo "gain_lp_db = $&gain_lp_db"
echo "gain_worst_db = $&gain_worst_db"
echo "offset_full_mv = $&offset_full_mv"
echo "offset_lp_mv = $&offset_lp_mv"
echo "offset_worst_mv = $&offset_worst_mv"

* ---- OTA alone, each mode -------------------------------------------------------------
* A first-stage gain that grows far above its typical value means n1 is near
* zero DM conductance, and a reversed low-frequency gain means it has passed it.
set ota_min = 1000
set a1_max = -1000
set reversed = 0
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter vmode dc=0
    alter rla_p 49.6k
    alter rla_m 49.6k
  end
  op
  ac lin 1 10 10
  let a_ota = (v(outa_p)-v(outa_m))/v(dm_a)
  let a_one = (v(xalone.n1p)-v(xalone.n1m))/v(dm_a)
  let ota_db = db(a_ota)
  let one_db = db(a_one)
  echo "ota_{$tag}_db = $&ota_db"
  echo "ota_a1_{$tag}_db = $&one_db"
  if real(a_ota) le 0
    let count = $reversed + 1
    set reversed = $&count
  end
  if $&ota_db < $ota_min
    set ota_min = $&ota_db
  end
  if $&one_db > $a1_max
    set a1_max = $&one_db
  end
end
echo "ota_gain_min_db = $ota_min"
echo "a1_max_db = $a1_max"
echo "ota_reversed = $reversed"
.endc
.end
