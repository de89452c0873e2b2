* ----------------------------------------------------------------------------
* lone_units.sp   drawn OTA units against single wide devices
* ----------------------------------------------------------------------------

.include benches/ota_fixture.spice

.option num_threads=1

* ---- bias of the full-mode OTA under test -------------------------------------------
* Buffered copies, so that the probes draw nothing from the fixture's nodes
bgate_n   gate_n   0  v = v(vcm_f)
bdrain_p  drain_p  0  v = 0.5*(v(outp_f)+v(outm_f))

* ---- PMOS load unit -----------------------------------------------------------------
vwide_p   vdd  src_wide_p    0
xwide_p   drain_p  vbp_f  src_wide_p  vdd  sky130_fd_pr__pfet_01v8  w=100 l=0.5 ad=29.00 as=29.00 pd=200.58 ps=200.58
vdrawn_p  vdd  src_drawn_p   0
xdrawn_pa drain_p  vbp_f  src_drawn_p vdd  sky130_fd_pr__pfet_01v8  w=25 l=0.5 ad=3.625 as=7.25  pd=25.29 ps=50.58
xdrawn_pb drain_p  vbp_f  src_drawn_p vdd  sky130_fd_pr__pfet_01v8  w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xdrawn_pc drain_p  vbp_f  src_drawn_p vdd  sky130_fd_pr__pfet_01v8  w=25 l=0.5 ad=3.625 as=3.625 pd=25.29 ps=25.29
xdrawn_pd drain_p  vbp_f  src_drawn_p vdd  sky130_fd_pr__pfet_01v8  w=25 l=0.5 ad=3.625 as=7.25  pd=25.29 ps=50.58

* ---- NMOS units, diode-connected at the trip level ------------------------------------
* One 14/2 and one 12/2 half unit against the single devices of eight and two
vwide_n14  src_wide_n14  0  0
xwide_n14  gate_n  gate_n  src_wide_n14  0  sky130_fd_pr__nfet_01v8_lvt  w=112 l=2 ad=32.48 as=32.48 pd=224.58 ps=224.58
vhalf_n14  src_half_n14  0  0
xhalf_n14  gate_n  gate_n  src_half_n14  0  sky130_fd_pr__nfet_01v8_lvt  w=14  l=2 ad=4.06  as=4.06  pd=28.58  ps=28.58
vwide_n12  src_wide_n12  0  0
xwide_n12  gate_n  gate_n  src_wide_n12  0  sky130_fd_pr__nfet_01v8_lvt  w=24  l=2 ad=6.96  as=6.96  pd=48.58  ps=48.58
vhalf_n12  src_half_n12  0  0
xhalf_n12  gate_n  gate_n  src_half_n12  0  sky130_fd_pr__nfet_01v8_lvt  w=12  l=2 ad=3.48  as=3.48  pd=24.58  ps=24.58

* ---- CM detector, one resistor against eight segments --------------------------------
vwide_r   rin_wide  0  0.1
xwide_r   rin_wide  0  0  sky130_fd_pr__res_high_po w=0.69 l=254
vseg_r    rin_seg   0  0.1
xseg_r0   rin_seg   seg1  0  sky130_fd_pr__res_high_po w=0.69 l=31.75
xseg_r1   seg1      seg2  0  sky130_fd_pr__res_high_po w=0.69 l=31.75
xseg_r2   seg2      seg3  0  sky130_fd_pr__res_high_po w=0.69 l=31.75
xseg_r3   seg3      seg4  0  sky130_fd_pr__res_high_po w=0.69 l=31.75
xseg_r4   seg4      seg5  0  sky130_fd_pr__res_high_po w=0.69 l=31.75
xseg_r5   seg5      seg6  0  sky130_fd_pr__res_high_po w=0.69 l=31.75
xseg_r6   seg6      seg7  0  sky130_fd_pr__res_high_po w=0.69 l=31.75
xseg_r7   seg7      0     0  sky130_fd_pr__res_high_po w=0.69 l=31.75

.control
op
let wide_p_ua   = i(vwide_p)*1e6
let drawn_p_ua  = i(vdrawn_p)*1e6
let fingers_pmos_pct  = (drawn_p_ua/wide_p_ua - 1)*100
let fingers_nmos14_pct = (8*i(vhalf_n14)/i(vwide_n14) - 1)*100
let fingers_nmos12_pct = (2*i(vhalf_n12)/i(vwide_n12) - 1)*100
let rdet_wide_kohm = -0.1/i(vwide_r)/1e3
let rdet_seg_kohm  = -0.1/i(vseg_r)/1e3
let vbp_v = v(vbp_f)
let drain_v = v(drain_p)
let trip_v = v(gate_n)
echo "fingers_vbp_v = $&vbp_v"
echo "fingers_drain_v = $&drain_v"
echo "fingers_trip_v = $&trip_v"
echo "fingers_wide_p_ua = $&wide_p_ua"
echo "fingers_drawn_p_ua = $&drawn_p_ua"
echo "fingers_pmos_pct = $&fingers_pmos_pct"
echo "fingers_nmos14_pct = $&fingers_nmos14_pct"
echo "fingers_nmos12_pct = $&fingers_nmos12_pct"
echo "fingers_rdet_wide_kohm = $&rdet_wide_kohm"
echo "fingers_rdet_seg_kohm = $&rdet_seg_kohm"
.endc
.end
