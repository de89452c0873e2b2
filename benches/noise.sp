noise: input-referred noise of the filter in both modes
* ============================================================================
* noise.sp   input-referred noise, 1 kHz to 400 kHz
* ============================================================================
* Referred to the source voltage sig. KLU is left off because it breaks
* .noise in this simulator.
.include ip/biquad.spice
.include benches/fixture.spice

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
een   en_level 0 vdd 0 1
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

* ---- filter, source and next-stage load -------------------------------------------
vsig  sig 0 dc 0 ac 1
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode 0 0 0 0 0 vdd 0 biquad
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p

.control
set wr_singlescale
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
    alter rlp 120k
    alter rlm 120k
  end
  noise v(outp,outm) vsig dec 20 1k 400k
  let total = inoise_total*1e6
  echo "in_{$tag}_uvrms = $&total"

  * spectrum for the datasheet curve
  setplot previous
  wrdata noise_{$tag}.txt inoise_spectrum

  if $full = 0
    noise v(outp,outm) vsig dec 20 1k 100k
    let total = inoise_total*1e6
    echo "in_lp_band_uvrms = $&total"
  end
end
.endc
.end
