carray_pair: drawn array pair against the schematic array, code by code
* ============================================================================
* carray_pair.sp   drawn pair against the schematic array
* ============================================================================
* Both halves of the pair sit on ideal gate lines with every end at the OTA
* output's DC level. The feedback capacitance of a half is the current into
* its top for a volt on its bottom. At code 0 the schematic array's is 48 of
* its units, so each half is held to 48 lone units of carray_unit. The
* capacitance added to a node is what that node shows beyond its units in,
* with the other end at ac ground, as in the carray testbench.

* ---- supplies and stand-ins -----------------------------------------------------
* The quiet rail sits within 10 mV of vdd and vcm between 0.42 V and
* 0.52 V, which moves no capacitance here, so both are ideal. The ends sit
* 30 mV below vcm, at the OTA output's DC level.
vsup  vdd   0 {vdd}
vqt   quiet 0 {vdd}
vvcm  vcm   0 0.47
vlvl  level 0 0.44

vtn4 tn4 0 0
vtn3 tn3 0 0
vtn2 tn2 0 0
vtn1 tn1 0 0
vtn0 tn0 0 0
vtp4 tp4 0 0
vtp3 tp3 0 0
vtp2 tp2 0 0
vtp1 tp1 0 0
vtp0 tp0 0 0

* ---- arrays and their ends --------------------------------------------------------
vtopp  topp    level dc 0 ac 0
vbotp  bottomp level dc 0 ac 0
vtopm  topm    level dc 0 ac 0
vbotm  bottomm level dc 0 ac 0
xpair  topp bottomp topm bottomm tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet 0 carray_pair

* Lone unit of the schematic array for the unit capacitance of the corner.
* Its side is carray_unit of ip/carray.spice, which an extracted pair does
* not bring along.
.param lone_unit = 11.66
vunit  unit level dc 0 ac 1
xunit  unit level sky130_fd_pr__cap_mim_m3_1 w={lone_unit} l={lone_unit}

.control
op
let vq = v(quiet)
set vq = "$&vq"
ac lin 1 1meg 1meg
let c_unit = imag(-i(vunit))/(2*pi*1e6)
set c_unit = "$&c_unit"
let c_unit_ff = c_unit*1e15
echo "c_unit_ff = $&c_unit_ff"
alter vunit acmag=0

* ---- feedback capacitance at every code --------------------------------------------
* Code k switches in 15 - k trim units: bit g of 15 - k sets group g. Each
* run starts a plot of its own, so the figures are kept as lists.
set list_p = ( )
set list_m = ( )
foreach k -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let n = 15 - ($k)
  foreach g 0 1 2 3 4
    let bit = floor(n/2^$g) - 2*floor(n/2^($g + 1))
    let on = bit*$vq
    let off = (1 - bit)*$vq
    alter vtn{$g} dc = $&on
    alter vtp{$g} dc = $&off
  end
  alter vbotp acmag=1
  ac lin 1 400k 400k
  let cp = imag(i(vtopp))/(2*pi*400e3)
  set list_p = ( $list_p $&cp )
  alter vbotp acmag=0
  alter vbotm acmag=1
  ac lin 1 400k 400k
  let cm = imag(i(vtopm))/(2*pi*400e3)
  set list_m = ( $list_m $&cm )
  alter vbotm acmag=0
end
compose cfb_p values $list_p
compose cfb_m values $list_m

* Centre code against the schematic array, and the halves against each other
let centre_p_pct = 100*(cfb_p[16]/(48*$c_unit) - 1)
let centre_m_pct = 100*(cfb_m[16]/(48*$c_unit) - 1)
let centre_pct = centre_p_pct
if abs(centre_m_pct) > abs(centre_p_pct)
  let centre_pct = centre_m_pct
end
let pm_ratio_pct = 100*(cfb_p[16]/cfb_m[16] - 1)
let cfb_centre_pf = cfb_p[16]*1e12
echo "centre_p_pct = $&centre_p_pct"
echo "centre_m_pct = $&centre_m_pct"
echo "centre_pct = $&centre_pct"
echo "pm_ratio_pct = $&pm_ratio_pct"
echo "cfb_centre_pf = $&cfb_centre_pf"

* Steps of the p half against its mean step, and the top step
let step_p = cfb_p[0,30] - cfb_p[1,31]
let dnl_p = step_p/mean(step_p) - 1
let dnl_max = vecmax(abs(dnl_p))
let step_top_pct = 100*(cfb_p[30]/cfb_p[31] - 1)
echo "dnl_max_lsb = $&dnl_max"
echo "step_top_pct = $&step_top_pct"

* ---- added capacitance at -16, 0 and +15 -----------------------------------------
* Read at 400 kHz and 10 MHz on each virtual ground (kind 1) and each output
* (kind 2) of the pair.
set vg_worst = -1
set out_worst = -1
foreach case 1 2 3
  if $case = 1
    set code = p15
    set units = 33
    set bits = ( 0 0 0 0 0 )
  end
  if $case = 2
    set code = 0
    set units = 48
    set bits = ( 1 1 1 1 0 )
  end
  if $case = 3
    set code = m16
    set units = 64
    set bits = ( 1 1 1 1 1 )
  end
  let g = 0
  foreach bit $bits
    let on = $bit*$vq
    let off = (1 - $bit)*$vq
    set gate = "$&g"
    alter vtn{$gate} dc = $&on
    alter vtp{$gate} dc = $&off
    let g = g + 1
  end
  foreach freq 400k 10meg
    foreach kind 1 2
      if $kind = 1
        set sources = ( vtopp vtopm )
      end
      if $kind = 2
        set sources = ( vbotp vbotm )
      end
      foreach source $sources
        alter $source acmag=1
        ac lin 1 $freq $freq
        let added = 1e12*(imag(-i($source))/(2*pi*real(frequency)) - $units*$c_unit)
        alter $source acmag=0
        echo "added_{$source}_{$code}_{$freq}_pf = $&added"
        if $kind = 1
          if added > $vg_worst
            set vg_worst = "$&added"
          end
        end
        if $kind = 2
          if added > $out_worst
            set out_worst = "$&added"
          end
        end
      end
    end
  end
end
echo "vg_added_pf = $vg_worst"
echo "out_added_pf = $out_worst"
.endc
.end
