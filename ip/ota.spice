* ----------------------------------------------------------------------------
* ota.spice   NMOS-inverter fully differential two-stage OTA
* ----------------------------------------------------------------------------

.subckt ota inp inm outp outm vbp cmo cmi vdd vss

* ---- first stage, cross feedforward -----------------------------------------

* Every PMOS load is a unit of W/L = 100/0.5 at I_u. The long units hold the
* first stage near 34 dB, and their low gm keeps load noise under the NMOS noise.
* The first-stage NMOS units are 28/2, wider than the 24/2 of the other NMOS,
* for a higher gm/ID at the same current. Widened to 32 they cut the noise
* further but the low-power filter then failed to recover from a preset.

* main inverters
xmp_main   n1p  inp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58  $ four units, noise against the current budget
xmm_main   n1m  inm  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58
xlp_main_0 n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_main_1 n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_main_2 n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_main_3 n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_main_0 n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_main_1 n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_main_2 n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_main_3 n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58

* minus-one stages
xmp_inv    fpp  inp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58  $ equal to the diode so the gain is near -1
xmm_inv    fpm  inm  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58
xlp_inv_0  fpp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_inv_1  fpp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_inv_2  fpp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_inv_3  fpp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_inv_0  fpm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_inv_1  fpm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_inv_2  fpm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_inv_3  fpm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xmp_dio    fpp  fpp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58  $ same size as F, so its noise reaches n1 at unity
xmm_dio    fpm  fpm  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58
xlp_dio_0  fpp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_dio_1  fpp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_dio_2  fpp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_dio_3  fpp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_dio_0  fpm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_dio_1  fpm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_dio_2  fpm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_dio_3  fpm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58

* feedforward inverters, crossed
xmp_ff     n1m  fpp  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58  $ equal to main, cancels input CM
xmm_ff     n1p  fpm  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58
xlp_ff_0   n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_ff_1   n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_ff_2   n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_ff_3   n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_ff_0   n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_ff_1   n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_ff_2   n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_ff_3   n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58

* CM level of n1
* The cross-coupled device is as wide as the diode, so the DM conductance of n1
* is the gds of its ten NMOS and ten load units alone. With a first-stage gain
* near 35 dB that is about a sixth of one unit's gm. A mismatch between the
* pair larger than that would turn the DM conductance negative, so the pair
* must be drawn common-centroid.
xmp_cmd    n1p  n1p  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2   ad=6.96  as=6.96  pd=48.58  ps=48.58   $ one unit, sets n1 CM at the trip level
xmm_cmd    n1m  n1m  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2   ad=6.96  as=6.96  pd=48.58  ps=48.58
xlp_cmd_0  n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_cmd_0  n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xmp_cmx    n1p  n1m  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2   ad=6.96  as=6.96  pd=48.58  ps=48.58   $ cancels the diode gm in DM only
xmm_cmx    n1m  n1p  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=24  l=2   ad=6.96  as=6.96  pd=48.58  ps=48.58
xlp_cmx_0  n1p  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_cmx_0  n1m  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58

* ---- second stage -------------------------------------------------------------

* output inverters
xmp_out    outp  n1p  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=144 l=2 ad=41.76 as=41.76 pd=288.58 ps=288.58  $ six units, gm for the 12.4 kohm load
xmm_out    outm  n1m  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=144 l=2 ad=41.76 as=41.76 pd=288.58 ps=288.58

* output loads, nine units per side for four times the peak load current
xlp_out_0  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_out_1  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_out_2  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_out_3  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_out_4  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_out_5  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_out_6  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_out_7  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlp_out_8  outp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_0  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_1  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_2  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_3  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_4  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_5  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_6  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_7  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xlm_out_8  outm  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58

* CM error sinks
* The first-stage feedforward cancels input CM only up to about 25 mV above
* its operating point, where the -1 stage diode runs out of current. Past it
* n1 collapses, the output NMOS turn off and the sinks alone hold the outputs.
* Too few units hold them too high, which through R3 and RQ keeps x1 past the
* edge, and the filter latches with its CM high after a wake (four units
* against thirteen loads did). Six units against nine loads recover from
* outputs preset to vdd at every corner in both modes, where five did not in
* low-power mode at slow. Each unit more lowers the output CM, and with it x1
* and the first-stage current, which costs noise.
xmp_cme    outp  cmi  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=144 l=2 ad=41.76 as=41.76 pd=288.58 ps=288.58  $ six units
xmm_cme    outm  cmi  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=144 l=2 ad=41.76 as=41.76 pd=288.58 ps=288.58

* CM offset
* Two long fractional units under n1p and n1m draw about 0.1 uA from cmo in
* full mode, which holds cmi about 7 mV below the output CM. The outputs, and
* x1 and x2 with them, then sit that much nearer the trip level, where the
* first-stage inverters are less starved and the noise is lower. The current
* follows n1, so it vanishes when the first stage collapses and the sinks
* alone pull the outputs down, and it is a quarter as large in low-power mode.
* Do not raise it further: each mV costs about 1 deg of DM margin at fast,
* because the -1 stage diode then carries less and its pole falls. Long units
* keep the raise nearly equal at slow and fast.
xmp_ofs    cmo   n1p  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.26 l=18 ad=0.365 as=0.365 pd=3.10 ps=3.10
xmm_ofs    cmo   n1m  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=1.26 l=18 ad=0.365 as=0.365 pd=3.10 ps=3.10

* CM detector
xrp_det    outp cmo  vss  sky130_fd_pr__res_high_po w=0.69 l=254                                           $ 120 kohm, ten times the full-mode load
xrm_det    outm cmo  vss  sky130_fd_pr__res_high_po w=0.69 l=254
xcp_det    outp cmo  sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                   $ phase lead against the cmi gate load
xcm_det    outm cmo  sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Miller compensation
* Rc must scale with the mode. Recovery from first-stage saturation in
* low-power mode needs about four times the full-mode value (11.6 kohm
* against 2.7 kohm here), or a lossy integrator with the OTA falls into a
* limit cycle. A triode Rc does not serve, because it limits the current into
* Cc on large swings. The series resistor is therefore split, and an NMOS gate
* shorts the outer part in full mode. Its body sits on the Cc side, as in the
* resistor banks, because with the body on vss it stayed off at slow. The sum
* of both parts sets a compromise in low-power mode. At 43.4 um the filter
* fell into a 1.5 MHz limit cycle after a preset at slow, at 47.4 um it
* recovers in 17 us, and at 51.4 um the DM margin at fast drops to 46.6 deg
* (schematic). The inner part was cut from 11.4 um to 8 um, and the outer one
* lengthened to keep the sum, to win back the full-mode margin that the CM
* offset costs.
xrp_c      n1p  rcp  vss  sky130_fd_pr__res_high_po w=1.41 l=8                                             $ 2.2 kohm, plus about 0.5 kohm of gate
xrm_c      n1m  rcm  vss  sky130_fd_pr__res_high_po w=1.41 l=8
xrp_cl     rcp  mp   vss  sky130_fd_pr__res_high_po w=1.41 l=39.4                                          $ about 9.4 kohm more in low-power mode
xrm_cl     rcm  mm   vss  sky130_fd_pr__res_high_po w=1.41 l=39.4
xmp_rs     rcp  mdet mp   mp   sky130_fd_pr__nfet_01v8_lvt w=96  l=0.5  ad=27.84 as=27.84 pd=192.58 ps=192.58  $ isolated p-well on mp; L = 0.5 for a lower Vt
xmm_rs     rcm  mdet mm   mm   sky130_fd_pr__nfet_01v8_lvt w=96  l=0.5  ad=27.84 as=27.84 pd=192.58 ps=192.58

* Mode sense
* One load unit into 200 kohm sits near vdd in full mode and at 0.37 V to
* 0.44 V in low-power mode, where the gates above stay off.
xlp_det_m  mdet vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58  $ one load unit
xr_det_m   mdet vss  vss  sky130_fd_pr__res_high_po w=0.69 l=423                                           $ 200 kohm

* Cc, five 1.7 pF units per side
* Eleven 1.8 pF units held the gain at 400 kHz to 24 dB, which drooped the
* integrators and lifted the filter's Q to 0.84. Five units of 29 um set the
* GBW near 19 MHz at slow with the four-unit first stage.
xcp_c0     mp   outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcp_c1     mp   outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcp_c2     mp   outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcp_c3     mp   outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcp_c4     mp   outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcm_c0     mm   outm sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcm_c1     mm   outm sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcm_c2     mm   outm sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcm_c3     mm   outm sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcm_c4     mm   outm sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends ota
