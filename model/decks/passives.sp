model block: resistor banks and capacitor array at the corner
* ============================================================================
* passives.sp   bank resistance, supply injection and capacitor units
* ============================================================================
* Every bank of the filter is placed once, both ends held at vcm, so each
* sample draws its own mismatch for each position. The hold sources on the b
* ends read the current that a bank pushes into its virtual ground.

* ---- supply, pins and gate lines -------------------------------------------------
vsup  vdd 0 dc {vdd} ac 0
een   en_level 0 vdd 0 1
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

xctrl en mode 0 0 0 0 0 en_i en_b full full_b t4 t3 t2 t1 t0 vdd 0 ctrl
xbias en_i en_b full full_b vbp vcm vdd 0 bias
xgate full full_b t4 t3 t2 t1 t0 gate_n gate_p tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 quiet vdd 0 gatedrive
ehold hold 0 vcm 0 1

* ---- banks in their filter positions --------------------------------------------
* name  a end           b end         gates and rail              kind
va_r1p  a_r1p hold dc 0 ac 1
vb_r1p  b_r1p hold dc 0 ac 0
xr1p    a_r1p b_r1p gate_n gate_p quiet 0 rbank_r
va_r1m  a_r1m hold dc 0 ac 1
vb_r1m  b_r1m hold dc 0 ac 0
xr1m    a_r1m b_r1m gate_n gate_p quiet 0 rbank_r
va_rqp  a_rqp hold dc 0 ac 1
vb_rqp  b_rqp hold dc 0 ac 0
xrqp    a_rqp b_rqp gate_n gate_p quiet 0 rbank_q
va_rqm  a_rqm hold dc 0 ac 1
vb_rqm  b_rqm hold dc 0 ac 0
xrqm    a_rqm b_rqm gate_n gate_p quiet 0 rbank_q
va_r2p  a_r2p hold dc 0 ac 1
vb_r2p  b_r2p hold dc 0 ac 0
xr2p    a_r2p b_r2p gate_n gate_p quiet 0 rbank_r
va_r2m  a_r2m hold dc 0 ac 1
vb_r2m  b_r2m hold dc 0 ac 0
xr2m    a_r2m b_r2m gate_n gate_p quiet 0 rbank_r
va_r3p  a_r3p hold dc 0 ac 1
vb_r3p  b_r3p hold dc 0 ac 0
xr3p    a_r3p b_r3p gate_n gate_p quiet 0 rbank_r
va_r3m  a_r3m hold dc 0 ac 1
vb_r3m  b_r3m hold dc 0 ac 0
xr3m    a_r3m b_r3m gate_n gate_p quiet 0 rbank_r

* ---- one capacitor array ------------------------------------------------------------
* The bottom plate is driven and the top held, as at an OTA output and its
* virtual ground.
vc_bot  c_bot hold dc 0 ac 0
vc_top  c_top hold dc 0
xcarray c_top c_bot tn4 tn3 tn2 tn1 tn0 tp4 tp3 tp2 tp1 tp0 vcm quiet 0 carray

.control
set wr_singlescale
set wr_vecnames
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
  end

  * bank transfer admittance, every a end driven at once
  ac dec 10 1k 10meg
  let y_r1p = i(vb_r1p)
  let y_r1m = i(vb_r1m)
  let y_rqp = i(vb_rqp)
  let y_rqm = i(vb_rqm)
  let y_r2p = i(vb_r2p)
  let y_r2m = i(vb_r2m)
  let y_r3p = i(vb_r3p)
  let y_r3m = i(vb_r3m)
  wrdata transfer_{$tag}.txt real(y_r1p) imag(y_r1p) real(y_r1m) imag(y_r1m) real(y_rqp) imag(y_rqp) real(y_rqm) imag(y_rqm) real(y_r2p) imag(y_r2p) real(y_r2m) imag(y_r2m) real(y_r3p) imag(y_r3p) real(y_r3m) imag(y_r3m)

  * supply to the virtual grounds, every a end at ac ground
  foreach bank r1p r1m rqp rqm r2p r2m r3p r3m
    alter va_{$bank} acmag=0
  end
  alter vsup acmag=1
  ac dec 10 1k 1meg
  let j_r1p = i(vb_r1p)
  let j_r1m = i(vb_r1m)
  let j_rqp = i(vb_rqp)
  let j_rqm = i(vb_rqm)
  let j_r2p = i(vb_r2p)
  let j_r2m = i(vb_r2m)
  let j_r3p = i(vb_r3p)
  let j_r3m = i(vb_r3m)
  wrdata inject_{$tag}.txt real(j_r1p) imag(j_r1p) real(j_r1m) imag(j_r1m) real(j_rqp) imag(j_rqp) real(j_rqm) imag(j_rqm) real(j_r2p) imag(j_r2p) real(j_r2m) imag(j_r2m) real(j_r3p) imag(j_r3p) real(j_r3m) imag(j_r3m)
  alter vsup acmag=0

  * admittance that each bank shows at its virtual ground, a end at ac ground
  foreach bank r1p r1m rqp rqm r2p r2m r3p r3m
    alter va_{$bank} acmag=0
    alter vb_{$bank} acmag=1
  end
  ac dec 10 1k 10meg
  let y_r1p = -i(vb_r1p)
  let y_r1m = -i(vb_r1m)
  let y_rqp = -i(vb_rqp)
  let y_rqm = -i(vb_rqm)
  let y_r2p = -i(vb_r2p)
  let y_r2m = -i(vb_r2m)
  let y_r3p = -i(vb_r3p)
  let y_r3m = -i(vb_r3m)
  wrdata self_{$tag}.txt real(y_r1p) imag(y_r1p) real(y_r1m) imag(y_r1m) real(y_rqp) imag(y_rqp) real(y_rqm) imag(y_rqm) real(y_r2p) imag(y_r2p) real(y_r2m) imag(y_r2m) real(y_r3p) imag(y_r3p) real(y_r3m) imag(y_r3m)
  foreach bank r1p r1m rqp rqm r2p r2m r3p r3m
    alter vb_{$bank} acmag=0
    alter va_{$bank} acmag=1
  end
end

* capacitor array at 100 kHz
alter vc_bot acmag=1
ac lin 1 100k 100k
let c_array = imag(i(vc_top))/(2*pi*100e3)
let c_bottom = imag(-i(vc_bot))/(2*pi*100e3) - c_array
echo "c_array_f = $&c_array"
echo "c_bottom_f = $&c_bottom"
.endc
.end
