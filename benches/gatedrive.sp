gatedrive diagnostic bench
* ----------------------------------------------------------------------------
* gatedrive.sp   quiet rail rejection, gate line edges and rail dip
* ----------------------------------------------------------------------------
.include ip/biquad.spice
.include benches/fixture.spice

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 dc {vdd} ac 1
ven   en_level 0 dc {vdd}
vmode mode_level 0 pwl(0 0 1u 0 1.002u {vdd})
xen   en_level en pin
xmode mode_level mode pin

* ---- logic and drivers -----------------------------------------------------------
xctrl en mode 0 0 0 0 0 en_i en_b full full_b t4 t3 t2 t1 t0 vdd 0 ctrl
xgate full full_b t4 t3 t2 t1 t0 gate_n gate_p tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 quiet vdd 0 gatedrive

* ---- the eight banks of the filter ---------------------------------------------------
* Both bank ends sit at 0.49 V, the trip level at tt.
vtrip trip 0 dc 0.49
xb1 trip trip gate_n gate_p quiet 0 rbank_r
xb2 trip trip gate_n gate_p quiet 0 rbank_r
xb3 trip trip gate_n gate_p quiet 0 rbank_q
xb4 trip trip gate_n gate_p quiet 0 rbank_q
xb5 trip trip gate_n gate_p quiet 0 rbank_r
xb6 trip trip gate_n gate_p quiet 0 rbank_r
xb7 trip trip gate_n gate_p quiet 0 rbank_r
xb8 trip trip gate_n gate_p quiet 0 rbank_r

.control
op
let drop = 1e3*(v(vdd)-v(quiet))
echo "gatedrive_quiet_drop_mv = $&drop"

* Ripple from vdd to the rail
ac dec 20 100 10meg
let rail = db(mag(v(quiet)))
meas ac gatedrive_pole_hz when rail=-3
meas ac gatedrive_rail_100k_db find rail at=100k
meas ac gatedrive_rail_400k_db find rail at=400k

* Low-power to full mode, gate lines and rail
tran 2n 200u
let vhi = 0.9*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
meas tran t_rise trig v(gate_n) val=$&vlo rise=1 targ v(gate_n) val=$&vhi rise=1
meas tran t_fall trig v(gate_p) val=$&vhi fall=1 targ v(gate_p) val=$&vlo fall=1
meas tran quiet_min min v(quiet) from=1u to=200u
let dip = 1e3*(v(vdd)[0]-quiet_min)
let rise = 1e9*t_rise
let fall = 1e9*t_fall
echo "gatedrive_dip_mv = $&dip"
echo "gatedrive_edge_rise_ns = $&rise"
echo "gatedrive_edge_fall_ns = $&fall"
.endc
.end
