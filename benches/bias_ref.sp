bias reference: reference current against its resistor-set value
* ============================================================================
* bias_ref.sp   bias reference current against its set value
* ============================================================================
.option num_threads=1

* ---- supply and controls ---------------------------------------------------------
vsupply vdd      0  pwl(0 0 10u {vdd})
vibias  vdd      vddb 0
ven     en       0  pwl(0 0 10u {vdd})
venb    en_b     0  0
vfull   full     0  pwl(0 0 10u {vdd})
vfullb  full_b   0  0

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

* vcm load
rcmload vcm cmnode 15k
vcmnode cmnode 0 0.5

* ---- reference current ---------------------------------------------------------------
* A copy of xmn1 as drawn, two 12/2 halves with gate and drain held at ngate,
* carries the current of xmn1. The reference current is read without a device
* probe, which an extracted netlist does not keep, and without assuming the
* value of the drawn resistor.
xcopy1 copyd xbias.ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcopy2 copyd xbias.ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
ecopy  copye 0 xbias.ngate 0 1
vcopy  copye copyd 0

* ---- resistor-set value ---------------------------------------------------------------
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

* ---- run ------------------------------------------------------------------------------
.control
save vbp vcm xbias.rref xbias.ngate vibias#branch viunit#branch vfixd#branch vcopy#branch
tran 20n 50u
meas tran iref avg vcopy#branch from=40u to=48u
meas tran iset avg vfixd#branch from=40u to=48u
meas tran iunit avg viunit#branch from=40u to=48u
meas tran idd avg vibias#branch from=40u to=48u
meas tran vbp_v avg v(vbp) from=40u to=48u
meas tran vcm_v avg v(vcm) from=40u to=48u
meas tran vres avg v(xbias.rref) from=40u to=48u
let iref_ua      = 1e6*iref
let iset_ua      = 1e6*iset
let iref_err_pct = 100*(iref/iset - 1)
let iu_full_ua   = 1e6*iunit
let iu_ratio     = iunit/iref
let idd_bias_ua  = 1e6*idd
let vres_mv      = 1e3*vres
echo "iref_ua = $&iref_ua"
echo "iset_ua = $&iset_ua"
echo "iref_err_pct = $&iref_err_pct"
echo "iu_full_ua = $&iu_full_ua"
echo "iu_ratio = $&iu_ratio"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vbp_v = $&vbp_v"
echo "vcm_v = $&vcm_v"
echo "vres_mv = $&vres_mv"
.endc
.end
