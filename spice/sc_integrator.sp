* sc_integrator: CDS switched-capacitor integrator around int_ota, and the filter of its vcm

.include int_ota.sp

* out is the OTA's output and vint the integrator's, which the parent joins, so a bench can break the
* loop between them. sn, the summing node, is brought out for that bench's DC path, and ci, the plate
* of C_int that holds the charge in phi1, for the comparator.
.subckt sc_integrator vdd vss e1 e5 vcm nbias out vint sn ci g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb
+ g_rst

xota vdd vss vcm sn out nbias int_ota

* Cu, the unit of every capacitor below: a square cap_mim_m3_1 whose side gives cu at the kit's typical
* densities (2 fF/um2 of area, 0.19 fF/um of edge, sides 25 nm short of drawn), on the 5 nm grid
.param cu=100f
.param cu_side={floor(200 * ((sqrt(0.5776 + 8e15 * cu) - 0.76) / 4 + 0.025) + 0.5) / 200}

* Cdv, 16 units, top plate (c0) on sn
xcdv0 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv1 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv2 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv3 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv4 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv5 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv6 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv7 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv8 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv9 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv10 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv11 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv12 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv13 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv14 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv15 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}

* Cbe, one unit
xcbe sn bbe sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}

* C_int, 6 units from ci to vint
xcint0 ci vint sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcint1 ci vint sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcint2 ci vint sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcint3 ci vint sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcint4 ci vint sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcint5 ci vint sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}

* bottom-plate switches
xsdv1 bdv g_dv_e1 e1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdv5 bdv g_dv_e5 e5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsbe5 bbe g_be_e5 e5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsbes bbe g_be_vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Top-plate switches in lvt, since they pass vcm with the body at vss. u (sn to vint) and fb (sn to ci)
* both open with sn at vcm plus the OTA's offset, so their injections do not depend on vint. fb is 7 %
* wider than u: with equal widths the charge per cycle sits 35 aC off at tt whatever the switch size, and
* the extra width takes most of it out. More width cancels it at tt, but the supply dependence grows with
* it and the reading moved by 0.24 C from 1.62 to 1.98 V at ff with high resistors and capacitors.
xsu sn g_u vint vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsfb sn g_fb ci vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48
xsrst ci g_rst vint vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

cwire_sn sn vss 10f
cwire_ci ci vss 5f
cwire_bdv bdv vss 20f
cwire_bbe bbe vss 3f
.ends sc_integrator

* vcm filter, 2.9 MOhm and 9.4 pF, 25 to 29 us over the corners
* vcm carries the bias's current noise times the 1.44 MOhm above nbias, and CDS removes only what stays still
* over the 10 us between the sampling edges. The switch shorts the resistor while g_rst is high, so the
* filtered reference settles during power-up and the reset cycle. Place one filter on vcm: its load there is
* part of the bias loop, through nbias and the bias OTA's output sink.
.subckt vcm_filter vcm filtered g_rst vss
xr_a vcm r_mid vss sky130_fd_pr__res_high_po w=0.35 l=1445
xr_b r_mid filtered vss sky130_fd_pr__res_high_po w=0.35 l=1445
xc vss filtered vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 m=2 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ MOS capacitor, inverted at 0.8 V
xs vcm g_rst filtered vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends vcm_filter
