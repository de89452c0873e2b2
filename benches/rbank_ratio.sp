rbank_ratio mode ratio of the drawn banks
* ----------------------------------------------------------------------------
* rbank_ratio.sp   mode ratio, Ron and load on b of the drawn banks
* ----------------------------------------------------------------------------

.include ip/gatedrive.spice
.include ip/rbank.spice

.option num_threads=1

vdd vdd 0 {vdd}

* ---- trip levels ----------------------------------------------------------------
* The unit NMOS at the full-mode and low-power unit currents sets the level
* that the OTA holds its inputs at.
ifull vdd trip_full 8u
xrepf trip_full trip_full 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
ilp   vdd trip_lp 2u
xrepl trip_lp trip_lp 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ---- gate drivers, one per mode -----------------------------------------------
xgfull vdd 0   0 0 0 0 0 gn_full gp_full tnf4 tnf3 tnf2 tnf1 tnf0 tpf4 tpf3 tpf2 tpf1 tpf0 quiet_full vdd 0 gatedrive
xglp   0   vdd 0 0 0 0 0 gn_lp   gp_lp   tnl4 tnl3 tnl2 tnl1 tnl0 tpl4 tpl3 tpl2 tpl1 tpl0 quiet_lp   vdd 0 gatedrive

* ---- banks under test -------------------------------------------------------------
* Both ends sit at the trip level of the mode. The ac source on b stands in
* for the virtual ground, and a is ac ground.
eaf  af   0    trip_full 0 1
ebf  bf0  0    trip_full 0 1
eal  al   0    trip_lp   0 1
ebl  bl0  0    trip_lp   0 1

vrf  brf  bf0  dc 0 ac 1
xrf  af   brf  gn_full gp_full quiet_full 0 rbank_r
vrl  brl  bl0  dc 0 ac 1
xrl  al   brl  gn_lp   gp_lp   quiet_lp   0 rbank_r
vqf  bqf  bf0  dc 0 ac 1
xqf  af   bqf  gn_full gp_full quiet_full 0 rbank_q
vql  bql  bl0  dc 0 ac 1
xql  al   bql  gn_lp   gp_lp   quiet_lp   0 rbank_q

* The parameterised banks that the top level uses, for comparison
vpf  bpf  bf0  dc 0 ac 1
xpf  af   bpf  gn_full gp_full quiet_full 0 rbank lunit=254 lpscale=0.995
vpl  bpl  bl0  dc 0 ac 1
xpl  al   bpl  gn_lp   gp_lp   quiet_lp   0 rbank lunit=254 lpscale=0.995
vpqf bpqf bf0  dc 0 ac 1
xpqf af   bpqf gn_full gp_full quiet_full 0 rbank lunit=168 lpscale={0.995*1.06}
vpql bpql bl0  dc 0 ac 1
xpql al   bpql gn_lp   gp_lp   quiet_lp   0 rbank lunit=168 lpscale={0.995*1.06}

* Ron over the range of the virtual ground, full mode
vs45 s45  0    dc 0.45
vb45 b45  s45  dc 0 ac 1
xs45 s45  b45  gn_full gp_full quiet_full 0 rbank_r
vs50 s50  0    dc 0.50
vb50 b50  s50  dc 0 ac 1
xs50 s50  b50  gn_full gp_full quiet_full 0 rbank_r
vs55 s55  0    dc 0.55
vb55 b55  s55  dc 0 ac 1
xs55 s55  b55  gn_full gp_full quiet_full 0 rbank_r
vs60 s60  0    dc 0.60
vb60 b60  s60  dc 0 ac 1
xs60 s60  b60  gn_full gp_full quiet_full 0 rbank_r

.control
save all

* ---- resistance in both modes at 10 Hz --------------------------------------------
ac lin 1 10 10
let r_full_kohm = 1e-3/real(-i(vrf))
let r_lp_kohm   = 1e-3/real(-i(vrl))
let q_full_kohm = 1e-3/real(-i(vqf))
let q_lp_kohm   = 1e-3/real(-i(vql))
let r_ratio     = r_lp_kohm/r_full_kohm
let q_ratio     = q_lp_kohm/q_full_kohm

* The drawn ratio is 1 + 3 lpscale: lp_trim (0.995) in rbank_r, and
* lp_trim*rq_lptrim (1.0547) in rbank_q.
let r_err_pct = 100*(r_ratio/(1 + 3*0.995) - 1)
let q_err_pct = 100*(q_ratio/(1 + 3*0.995*1.06) - 1)

* drawn against parameterised, full mode and low-power mode
let r_full_dev_pct = 100*(r_full_kohm*real(-i(vpf)) *1e3 - 1)
let r_lp_dev_pct   = 100*(r_lp_kohm  *real(-i(vpl)) *1e3 - 1)
let q_full_dev_pct = 100*(q_full_kohm*real(-i(vpqf))*1e3 - 1)
let q_lp_dev_pct   = 100*(q_lp_kohm  *real(-i(vpql))*1e3 - 1)

* Ron of unit 1 from the mean unit current
let ron_trip = (1 - real(v(xrf.n1)))/(real(-i(vrf))/4)
let ron_045  = (1 - real(v(xs45.n1)))/(real(-i(vb45))/4)
let ron_050  = (1 - real(v(xs50.n1)))/(real(-i(vb50))/4)
let ron_055  = (1 - real(v(xs55.n1)))/(real(-i(vb55))/4)
let ron_060  = (1 - real(v(xs60.n1)))/(real(-i(vb60))/4)

echo "rbank_r_full_kohm = $&r_full_kohm"
echo "rbank_r_lp_kohm = $&r_lp_kohm"
echo "rbank_r_ratio = $&r_ratio"
echo "rbank_q_full_kohm = $&q_full_kohm"
echo "rbank_q_lp_kohm = $&q_lp_kohm"
echo "rbank_q_ratio = $&q_ratio"
echo "rbank_r_ratio_err_pct = $&r_err_pct"
echo "rbank_q_ratio_err_pct = $&q_err_pct"
echo "mode_ratio_err_pct = $&r_err_pct"
echo "mode_ratio_err_pct = $&q_err_pct"
echo "rbank_r_full_dev_pct = $&r_full_dev_pct"
echo "rbank_r_lp_dev_pct = $&r_lp_dev_pct"
echo "rbank_q_full_dev_pct = $&q_full_dev_pct"
echo "rbank_q_lp_dev_pct = $&q_lp_dev_pct"
echo "ron_trip_ohm = $&ron_trip"
echo "ron_b045_ohm = $&ron_045"
echo "ron_b050_ohm = $&ron_050"
echo "ron_b055_ohm = $&ron_055"
echo "ron_b060_ohm = $&ron_060"

* ---- load on b at 1 MHz -------------------------------------------------------------
* One bank at a time on each driver, because the gate lines couple every
* driven b to the others
foreach source vqf vql vpf vpl vpqf vpql vb45 vb50 vb55 vb60
  alter $source acmag=0
end
ac lin 1 1meg 1meg
let cb_full_ff = 1e15*imag(-i(vrf))/(2*pi*1e6)
let cb_lp_ff   = 1e15*imag(-i(vrl))/(2*pi*1e6)
echo "rbank_r_cb_full_ff = $&cb_full_ff"
echo "rbank_r_cb_lp_ff = $&cb_lp_ff"

alter vrf acmag=0
alter vrl acmag=0
alter vpf acmag=1
alter vpl acmag=1
ac lin 1 1meg 1meg
let cb_full_ff = 1e15*imag(-i(vpf))/(2*pi*1e6)
let cb_lp_ff   = 1e15*imag(-i(vpl))/(2*pi*1e6)
echo "rbank_cb_full_param_ff = $&cb_full_ff"
echo "rbank_cb_lp_param_ff = $&cb_lp_ff"
.endc

.end
