psrr: differential supply rejection at 100 kHz in both modes
* ============================================================================
* psrr.sp   differential PSRR at 100 kHz
* ============================================================================
* PSRR is the signal gain over the supply-to-differential-output gain at
* 100 kHz, for 10 mV of ripple on vdd. One run is one mismatch sample.
.include ip/biquad.spice
.include benches/fixture.spice

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 dc {vdd} ac 0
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
foreach full 1 0
  if $full = 1
    set tag = full
  else
    set tag = lp
    alter emode gain=0
    alter rlp 120k
    alter rlm 120k
  end
  alter vsig acmag=1
  alter vsup acmag=0
  ac lin 1 100k 100k
  set first = $curplot
  alter vsig acmag=0
  alter vsup acmag=0.01
  ac lin 1 100k 100k
  let rejection = db(mag({$first}.v(outp)-{$first}.v(outm))*0.01/mag(v(outp,outm)))
  echo "psrr_{$tag}_db = $&rejection"
end
.endc
.end
