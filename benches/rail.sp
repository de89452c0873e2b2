gatedrive rail bench
* ----------------------------------------------------------------------------
* rail.sp   quiet rail ripple from vdd with the filter's gate loads
* ----------------------------------------------------------------------------
.include ip/rbank.spice
.include ip/carray.spice

.param mode = 0

* ---- supply and control levels -------------------------------------------------
* The control cells run on vdd, so every high input carries the ripple too.
* The transient steps low-power mode to full mode at 1 us.
vsup   vdd 0 dc {vdd} ac 1
vstep  step 0 pwl(0 {mode} 1u {mode} 1.002u 1)
bfull  full   0 v = v(vdd)*v(step)
bfullb full_b 0 v = v(vdd)*(1 - v(step))

* ---- drivers, trim pins low (k = 0) --------------------------------------------
xgate full full_b 0 vdd vdd vdd vdd gate_n gate_p tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 quiet vdd 0 gatedrive

* ---- loads: the eight banks and two array pairs of the filter, as drawn --------
* Every signal node sits at the trip level, 0.49 V at tt.
vtrip trip 0 dc 0.49
xb1 trip trip gate_n gate_p quiet 0 rbank_r
xb2 trip trip gate_n gate_p quiet 0 rbank_r
xb3 trip trip gate_n gate_p quiet 0 rbank_q
xb4 trip trip gate_n gate_p quiet 0 rbank_q
xb5 trip trip gate_n gate_p quiet 0 rbank_r
xb6 trip trip gate_n gate_p quiet 0 rbank_r
xb7 trip trip gate_n gate_p quiet 0 rbank_r
xb8 trip trip gate_n gate_p quiet 0 rbank_r
xc1 trip trip trip trip tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 trip quiet 0 carray_pair
xc2 trip trip trip trip tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 trip quiet 0 carray_pair

.control
save vdd quiet

* low-power mode
op
let drop_lp = 1e3*(v(vdd)-v(quiet))
set drop_lp = $&drop_lp
ac dec 20 1k 1meg
let rail = db(mag(v(quiet)))
meas ac ripple_lp find rail at=100k
meas ac pole_lp when rail=-3
set ripple_lp = $&ripple_lp
set pole_lp = $&pole_lp

* gate line edges and rail dip at the mode step
save vdd quiet gate_n gate_p
tran 2n 20u
let vhi = 0.9*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
meas tran t_rise trig v(gate_n) val=$&vlo rise=1 targ v(gate_n) val=$&vhi rise=1
meas tran t_fall trig v(gate_p) val=$&vhi fall=1 targ v(gate_p) val=$&vlo fall=1
meas tran quiet_min min v(quiet) from=1u to=20u
let dip = 1e3*(v(vdd)[0] - quiet_min)
let rise = 1e9*t_rise
let fall = 1e9*t_fall
echo "rail_dip_mv = $&dip"
echo "rail_edge_rise_ns = $&rise"
echo "rail_edge_fall_ns = $&fall"

* full mode
alterparam mode = 1
reset
op
let drop_full = 1e3*(v(vdd)-v(quiet))
set drop_full = $&drop_full
ac dec 20 1k 1meg
let rail = db(mag(v(quiet)))
meas ac ripple_full find rail at=100k
meas ac pole_full when rail=-3

* Vectors stay in their own plot and do not survive the reset, so figures
* are carried in shell variables. The larger of a and b is (a + b + |a - b|)/2.
let ripple = (ripple_full + $ripple_lp + abs(ripple_full - $ripple_lp))/2
let drop = ($drop_full + $drop_lp + abs($drop_full - $drop_lp))/2
let pole = 1e-3*(pole_full + $pole_lp + abs(pole_full - $pole_lp))/2
echo "rail_ripple_100k_db = $&ripple"
echo "rail_drop_mv = $&drop"
echo "rail_pole_khz = $&pole"
.endc
.end
