modechange: settling of a DC output after mode changes while running
* ============================================================================
* modechange.sp   DC output settling after each mode change
* ============================================================================
* The expected output of each mode is its settled value at the end of that
* mode's interval. It must lie within 0.4 dB of the differential voltage at
* the input pins and be flat over the last 10 us, or the run never counts as
* settled.
.include ip/biquad.spice
.include benches/fixture.spice

.param tedge=2u tlow=60u tfull=140u tstop=220u

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
ven   en_level 0 pwl(0 0 {tedge} 0 {tedge+2n} {vdd})
vmode mode_level 0 pwl(0 {vdd} {tlow} {vdd} {tlow+2n} 0 {tfull} 0 {tfull+2n} {vdd})
xen   en_level en pin
xmode mode_level mode pin

* ---- filter, source and next stage --------------------------------------------------
* 0.1 V differential keeps each input within 50 mV of vcm
vsig  sig 0 dc 0.1
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode 0 0 0 0 0 vdd 0 biquad
xnext outp outm vcm en mode vdd 0 nextstage

.control
save v(outp) v(outm) v(inp) v(inm)
tran 20n 220u 0 50n
let vin  = v(inp)-v(inm)
let vout = v(outp)-v(outm)
let tlow  = 60e-6
let tfull = 140e-6
let tstop = 220e-6

* settled value of each mode
meas tran vin_lp   find vin  at=139e-6
meas tran vin_full find vin  at=219e-6
meas tran lp_end   find vout at=139e-6
meas tran lp_early find vout at=129e-6
meas tran full_end   find vout at=219e-6
meas tran full_early find vout at=209e-6
meas tran full_before find vout at=60e-6

* last time outside 1 % after each change
let error_lp   = abs(vout-lp_end)/abs(lp_end)
let error_full = abs(vout-full_end)/abs(full_end)
let window_lp   = (time gt tlow)  * (time lt tfull)
let window_full = (time gt tfull) * (time lt tstop)
let late_lp   = vecmax(window_lp   * (error_lp   gt 0.01) * time)
let late_full = vecmax(window_full * (error_full gt 0.01) * time)
let to_lp_us   = (late_lp - tlow)*1e6
let to_full_us = (late_full - tfull)*1e6
if late_lp < tlow
  let to_lp_us = 0
end
if late_full < tfull
  let to_full_us = 0
end

* largest excursion after each change
let step_lp_pct   = vecmax(window_lp   * error_lp)*100
let step_full_pct = vecmax(window_full * error_full)*100

* gain and flatness checks
let gain_lp_error   = abs(lp_end/vin_lp-1)
let gain_full_error = abs(full_end/vin_full-1)
let drift_lp   = abs(lp_end-lp_early)/abs(lp_end)
let drift_full = abs(full_end-full_early)/abs(full_end)
if gain_lp_error > 0.047 or drift_lp > 0.002
  let to_lp_us = 1000
end
if gain_full_error > 0.047 or drift_full > 0.002
  let to_full_us = 1000
end
let settle = to_lp_us
if to_full_us > to_lp_us
  let settle = to_full_us
end
let lp_error_pct   = gain_lp_error*100
let full_error_pct = gain_full_error*100
let mode_split_pct = (lp_end/full_end-1)*100
echo "to_lp_us = $&to_lp_us"
echo "to_full_us = $&to_full_us"
echo "step_lp_pct = $&step_lp_pct"
echo "step_full_pct = $&step_full_pct"
echo "lp_error_pct = $&lp_error_pct"
echo "full_error_pct = $&full_error_pct"
echo "mode_split_pct = $&mode_split_pct"
echo "mode_settle_us = $&settle"
.endc
.end
