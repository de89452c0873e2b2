func: whole IP from enable with a passband and a stopband tone
* ============================================================================
* func.sp   20 kHz and 2 MHz tones through the filter, full mode
* ============================================================================
.include ip/biquad.spice
.include benches/fixture.spice

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
ven   en_level 0 pwl(0 0 1u 0 1.002u {vdd})
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

* ---- tones, filter and next-stage load ----------------------------------------------
vlow  sig mid dc 0 sin(0 0.1 20k)
vhigh mid 0 dc 0 sin(0 0.1 2meg)
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode 0 0 0 0 0 vdd 0 biquad
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p

.control
set wr_singlescale
save v(sig) v(outp) v(outm)
tran 5n 101u 0 10n
let out = v(outp,outm)
wrdata func.txt v(sig) out
.endc
.end
