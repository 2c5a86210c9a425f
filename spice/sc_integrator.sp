* sc_integrator: CDS switched-capacitor integrator around int_ota

.include int_ota.sp

.subckt sc_integrator vdd vss e1 e5 vcm nbias vint g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb g_rst

xota vdd vss vcm sn vint nbias int_ota

* Cdv, 16 unit capacitors of 100 fF, top plate (c0) on sn
xcdv0 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv1 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv2 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv3 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv4 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv5 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv6 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv7 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv8 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv9 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv10 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv11 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv12 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv13 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv14 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcdv15 sn bdv sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* Cbe, one unit
xcbe sn bbe sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* C_int, 6 units
xcint0 sn ci sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcint1 sn ci sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcint2 sn ci sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcint3 sn ci sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcint4 sn ci sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcint5 sn ci sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bottom-plate switches
xsdv1 bdv g_dv_e1 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdv5 bdv g_dv_e5 e5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbe5 bbe g_be_e5 e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbes bbe g_be_vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Top-plate switches in lvt. They pass vcm and vint (up to 1.0 V) with the
* body at vss, and nfet_01v8 is off there at ss, 1.62 V. fb is 0.84 wide or more
* so that its resistance keeps the integrator's second pole clear at ss, 0 C.
* fb is wider than u because its injection splits less evenly, and the widths
* are set so the two cancel in the integrated charge (within 0.02 fC a cycle).
xsu sn g_u vint vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsfb ci g_fb vint vss sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.15 ad=0.255 as=0.255 pd=2.34 ps=2.34
xsrst sn g_rst ci vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vcm decoupling, 2 pF
xcvcm0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

cwire_sn sn vss 10f
cwire_ci ci vss 5f
cwire_vint vint vss 10f
cwire_bdv bdv vss 20f
cwire_bbe bbe vss 3f
.ends sc_integrator
