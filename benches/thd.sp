thd: distortion of a 0.8 Vppd 50 kHz output in full mode
* ============================================================================
* thd.sp   THD at 0.8 Vppd and 50 kHz, full mode
* ============================================================================
.include ip/biquad.spice
.include benches/fixture.spice
.option reltol=1e-4

* Trim code of the run; the end codes -16 and +15 are rows of their own
.param code = 0

* ---- supply and pins ----------------------------------------------------------
vsup  vdd 0 {vdd}
een   en_level 0 vdd 0 1
emode mode_level 0 vdd 0 1
xen   en_level en pin
xmode mode_level mode pin

* ---- tone, filter and next-stage load ------------------------------------------------
* 0.4 V peak differential gives 0.8 Vppd at the output
vsig  sig 0 dc 0 sin(0 0.4 50k)
xdrv  sig vcm inp inm drive
xdut  inp inm outp outm vcm en mode trim4 trim3 trim2 trim1 trim0 vdd 0 biquad
xtrim trim4 trim3 trim2 trim1 trim0 trimpins code={code}
rlp   outp vcm 30k
rlm   outm vcm 30k
clp   outp 0 2p
clm   outm 0 2p

.control
set wr_singlescale
save v(outp) v(outm) v(xdut.y1p) v(xdut.y1m)
tran 10n 60u 0 20n
let out = v(outp,outm)
wrdata thd.txt out
* output devices sit with their sources on vss
meas tran low_outp min v(outp) from=20u to=60u
meas tran low_outm min v(outm) from=20u to=60u
meas tran low_y1p min v(xdut.y1p) from=20u to=60u
meas tran low_y1m min v(xdut.y1m) from=20u to=60u
let vds_out = (low_outp+low_outm-abs(low_outp-low_outm))/2
let vds_y1 = (low_y1p+low_y1m-abs(low_y1p-low_y1m))/2
echo "vds_out_min_v = $&vds_out"
echo "vds_y1_min_v = $&vds_y1"

* headroom at 0.9 Vppd, minimum VDS of the output devices only
alter @vsig[sin] = [ 0 0.45 50k ]
tran 10n 40u 0 20n
meas tran low_outp min v(outp) from=20u to=40u
meas tran low_outm min v(outm) from=20u to=40u
let vds_out = (low_outp+low_outm-abs(low_outp-low_outm))/2
echo "vds_out_min_09_v = $&vds_out"
.endc
.end
