carray: switch resistance, hold and added capacitance of one trimmed array
* ============================================================================
* carray.sp   trim switch Ron, off-group hold and added capacitance
* ============================================================================
* One array with its own gate lines, vcm from the bias block, and both ends
* at the OTA output's DC level, which sits about 30 mV below vcm at every
* corner. The capacitance that the array adds to a node is what it shows
* there beyond its units in, 48 - k of them, with the other end at ac ground.
.include benches/fixture.spice

* ---- supply, logic and bias ----------------------------------------------------
vsup  vdd 0 {vdd}
ven   en_level 0 {vdd}
xen   en_level en pin
vt4   trim4 0 0
vt3   trim3 0 0
vt2   trim2 0 0
vt1   trim1 0 0
vt0   trim0 0 0
xctrl en en trim4 trim3 trim2 trim1 trim0 en_i en_b full full_b t4 t3 t2 t1 t0 vdd 0 ctrl
xgate full full_b t4 t3 t2 t1 t0 gate_n gate_p tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 quiet vdd 0 gatedrive
xbias en_i en_b full full_b vbp vcm vdd 0 bias

* ---- array and its ends -------------------------------------------------------------
blevel level 0 v = v(vcm) - 0.03
vtop   top    level dc 0 ac 0
vbot   bottom level dc 0 ac 0
xarr   top bottom tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet 0 carray

* lone unit for the unit capacitance of the corner
vunit  unit level dc 0 ac 1
xunit  unit level sky130_fd_pr__cap_mim_m3_1 w={carray_unit} l={carray_unit}

.control
* Figures that later runs use are kept as variables, because each run
* starts a plot of its own.
op
let vdd_level = v(vdd)
set vdd_level = "$&vdd_level"
ac lin 1 1meg 1meg
let c_unit = imag(-i(vunit))/(2*pi*1e6)
set c_unit = "$&c_unit"
let c_unit_ff = c_unit*1e15
echo "c_unit_ff = $&c_unit_ff"

* ---- Ron of the 16-unit group ----------------------------------------------------------
* k = -1 leaves group 4 alone in. With the top at ac ground the group's
* current is its units' current, so Ron follows from the plate voltage. The
* magnitude is taken, which counts the plate's own parasitics as Ron and
* reads a few percent high.
alter vt4 dc=$vdd_level
alter vt3 dc=$vdd_level
alter vt2 dc=$vdd_level
alter vt1 dc=$vdd_level
alter vt0 dc=$vdd_level
alter vbot acmag=1
ac lin 1 1meg 1meg
let plate = v(xarr.plate4)
let ron = mag((1 - plate)/(j(2*pi*1e6)*16*$c_unit*plate))
echo "ron16_ohm = $&ron"
alter vbot acmag=0

* ---- hold of the off groups ---------------------------------------------------------------
* k = +15 leaves every group out. At 100 Hz each plate follows the top
* through its units into the hold, which then reads as the impedance from
* the plate to ac ground. The least of the five is printed.
alter vt4 dc=0
alter vt3 dc=$vdd_level
alter vt2 dc=$vdd_level
alter vt1 dc=$vdd_level
alter vt0 dc=$vdd_level
alter vtop acmag=1
ac lin 1 100 100
let hold = vector(5)
foreach group 0 1 2 3 4
  let plate = v(xarr.plate{$group})
  let hold[$group] = real(plate/(j(2*pi*100)*(2^$group)*$c_unit*(1 - plate)))
end
let hold_mohm = vecmin(hold)/1e6
echo "hold_mohm = $&hold_mohm"
alter vtop acmag=0

* ---- added capacitance at -16, 0 and +15 ---------------------------------------------
* Each code is read at 400 kHz and 10 MHz, first on the virtual ground (top)
* and then on the OTA output (bottom).
set vg_worst = -1
set out_worst = -1
foreach case 1 2 3
  if $case = 1
    set code = p15
    set units = 33
    alter vt4 dc=0
    alter vt3 dc=$vdd_level
  end
  if $case = 2
    set code = 0
    set units = 48
    alter vt3 dc=0
    alter vt2 dc=0
    alter vt1 dc=0
    alter vt0 dc=0
  end
  if $case = 3
    set code = m16
    set units = 64
    alter vt4 dc=$vdd_level
  end
  foreach freq 400k 10meg
    alter vtop acmag=1
    ac lin 1 $freq $freq
    let vg_pf = 1e12*(imag(-i(vtop))/(2*pi*real(frequency)) - $units*$c_unit)
    echo "vg_added_{$code}_{$freq}_pf = $&vg_pf"
    if vg_pf > $vg_worst
      set vg_worst = "$&vg_pf"
    end
    alter vtop acmag=0

    alter vbot acmag=1
    ac lin 1 $freq $freq
    let out_pf = 1e12*(imag(-i(vbot))/(2*pi*real(frequency)) - $units*$c_unit)
    echo "out_added_{$code}_{$freq}_pf = $&out_pf"
    if out_pf > $out_worst
      set out_worst = "$&out_pf"
    end
    alter vbot acmag=0
  end
end
echo "vg_added_pf = $vg_worst"
echo "out_added_pf = $out_worst"
.endc
.end
