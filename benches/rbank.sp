rbank diagnostic bench
* ----------------------------------------------------------------------------
* rbank.sp   switch Ron, bank resistance and load on b
* ----------------------------------------------------------------------------

.option num_threads=1

vdd vdd 0 {vdd}

* Trip-level replicas
* The unit NMOS at the full-mode and low-power unit currents sets the level
* that the OTA holds its inputs at.
ifull vdd trip_full 8u
xrepf trip_full trip_full 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
ilp   vdd trip_lp 2u
xrepl trip_lp trip_lp 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Gate drivers, one per mode
xgfull vdd 0   0 0 0 0 0 gn_full gp_full tnf4 tnf3 tnf2 tnf1 tnf0 tpf4 tpf3 tpf2 tpf1 tpf0 quiet_full vdd 0 gatedrive
xglp   0   vdd 0 0 0 0 0 gn_lp   gp_lp   tnl4 tnl3 tnl2 tnl1 tnl0 tpl4 tpl3 tpl2 tpl1 tpl0 quiet_lp   vdd 0 gatedrive

* Banks under test
* Both ends sit at the trip level. The ac source on b stands in for the
* OTA's virtual ground, and a is ac ground.
eaf af  0 trip_full 0 1
ebf bf0 0 trip_full 0 1
vbf bf bf0 dc 0 ac 1
xfull af bf gn_full gp_full quiet_full 0 rbank

eal al  0 trip_lp 0 1
ebl bl0 0 trip_lp 0 1
vbl bl bl0 dc 0 ac 1
xlp al bl gn_lp gp_lp quiet_lp 0 rbank

.control
op
let vtrip_full = v(trip_full)
let vtrip_lp = v(trip_lp)
set trip_full = "$&vtrip_full"
set trip_lp = "$&vtrip_lp"

* Resistance and Ron at 10 Hz
ac lin 1 10 10
let yfull = -i(vbf)
let gunit = real(yfull)/4
let ron = (1 - real(v(xfull.n1)))/gunit
let ronpct = 100*ron/120e3
let rfull = 1e-3/real(yfull)
let rlp = 1e-3/real(-i(vbl))
let ratio = rlp/rfull
set ron = "$&ron"
set ronpct = "$&ronpct"
set rfull = "$&rfull"
set rlp = "$&rlp"
set ratio = "$&ratio"

* Capacitance on b at 1 MHz
ac lin 1 1meg 1meg
let cbfull = 1e15*imag(-i(vbf))/(2*pi*1e6)
let cblp = 1e15*imag(-i(vbl))/(2*pi*1e6)

echo "rbank_trip_full_v = $trip_full"
echo "rbank_trip_lp_v = $trip_lp"
echo "rbank_ron_ohm = $ron"
echo "rbank_ron_pct = $ronpct"
echo "rbank_r_full_kohm = $rfull"
echo "rbank_r_lp_kohm = $rlp"
echo "rbank_ratio = $ratio"
echo "rbank_cb_full_ff = $&cbfull"
echo "rbank_cb_lp_ff = $&cblp"
.endc

.end
