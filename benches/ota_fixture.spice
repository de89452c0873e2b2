* ----------------------------------------------------------------------------
* ota_fixture.spice   OTA test circuit shared by the OTA benches
* ----------------------------------------------------------------------------

* ---- supplies -------------------------------------------------------------------
* Each OTA has its own supply source so that its current is read alone.
vdd       vdd    0  {vdd}
vdd_full  vddf   0  {vdd}
vdd_lp    vddl   0  {vdd}

* ---- bias stand-in, 4*I_u into a diode of four load units -----------------------
* The bias block servos one unit to I_u with its drain near the trip level. This
* diode sits at VSD = VSG instead, so the load units here carry slightly more
* than the servo would give them.
.param iu_full=8u iu_lp=2u
ibias_f   vbp_f  0  {4*iu_full}
ibias_l   vbp_l  0  {4*iu_lp}
xbias_f0  vbp_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_f1  vbp_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_f2  vbp_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_f3  vbp_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_l0  vbp_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_l1  vbp_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_l2  vbp_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xbias_l3  vbp_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58

* ---- trip level replica, one unit inverter with gate on drain -------------------
xrepn_f   vcm_f  vcm_f  0    0    sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrepp_f   vcm_f  vbp_f  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
xrepn_l   vcm_l  vcm_l  0    0    sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrepp_l   vcm_l  vbp_l  vdd  vdd  sky130_fd_pr__pfet_01v8     w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
etrip_f   trip_f 0  vcm_f  0  1
etrip_l   trip_l 0  vcm_l  0  1

* ---- test inputs ------------------------------------------------------------------
* Both AC sources run at once: DM shows only in outp - outm and CM only in
* their mean, by symmetry.
vdm_f     dm_f   0  dc 0 ac 1
vcm_in_f  cmx_f  0  dc 0 ac 1
vdm_l     dm_l   0  dc 0 ac 1
vcm_in_l  cmx_l  0  dc 0 ac 1

* DC servo on the differential output, open above a few nHz
efb_f     fbx_f  0  outp_f  outm_f  1
rfb_f     fbx_f  fb_f  1e9
cfb_f     fb_f   0  1
efb_l     fbx_l  0  outp_l  outm_l  1
rfb_l     fbx_l  fb_l  1e9
cfb_l     fb_l   0  1

binp_f    inp_f  0  v = v(vcm_f) + v(cmx_f) + 0.5*v(dm_f) - 0.5*v(fb_f)
binm_f    inm_f  0  v = v(vcm_f) + v(cmx_f) - 0.5*v(dm_f) + 0.5*v(fb_f)
binp_l    inp_l  0  v = v(vcm_l) + v(cmx_l) + 0.5*v(dm_l) - 0.5*v(fb_l)
binm_l    inm_l  0  v = v(vcm_l) + v(cmx_l) - 0.5*v(dm_l) + 0.5*v(fb_l)

* ---- OTAs under test, cmo joined to cmi -----------------------------------------
xota_f    inp_f  inm_f  outp_f  outm_f  vbpo_f cm_f  cm_f  vddf  0  ota
xota_l    inp_l  inm_l  outp_l  outm_l  vbpo_l cm_l  cm_l  vddl  0  ota

* vbp probes, excited only in the last AC run
vprobe_f  vbp_f  vbpo_f  dc 0 ac 0
vprobe_l  vbp_l  vbpo_l  dc 0 ac 0

* ---- loads, RQ || R2 to the trip level and 5 pF per side --------------------------
* The two resistors meet at a DM virtual ground that is held at the trip level
* only at DC, so they load DM fully and leave the CM gain unloaded, its worst case.
rlp_f     outp_f mid_f  12.4k
rlm_f     outm_f mid_f  12.4k
rmid_f    mid_f  trip_f 1e9
clp_f     outp_f 0      5p
clm_f     outm_f 0      5p
rlp_l     outp_l mid_l  49.6k
rlm_l     outm_l mid_l  49.6k
rmid_l    mid_l  trip_l 1e9
clp_l     outp_l 0      5p
clm_l     outm_l 0      5p
