psrr_sweep: differential PSRR against frequency in both modes
* ============================================================================
* psrr_sweep.sp   differential PSRR from 1 kHz to 1 MHz
* ============================================================================
* The same circuit and definition as the psrr testbench, swept in frequency.
* PSRR is the signal gain over the supply-to-differential-output gain at each
* frequency, so its 100 kHz point is the psrr testbench's figure of the same
* mismatch sample.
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
  alter vsig acmag=1
  alter vsup acmag=0
  ac dec 20 1k 1meg
  set first = $curplot
  alter vsig acmag=0
  alter vsup acmag=0.01
  ac dec 20 1k 1meg
  let rejection = db(mag({$first}.v(outp)-{$first}.v(outm))*0.01/mag(v(outp,outm)))
  wrdata psrr_{$tag}.txt rejection

  * 100 kHz point, for comparison with the psrr testbench
  meas ac psrr_{$tag}_db find rejection at=100k
end
.endc
.end
