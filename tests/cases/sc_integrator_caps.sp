* a small integrator for the capacitor reader: two Cdv units, Cbe, C_int of one unit and a plain
* capacitor, wiring on sn and ci, and a continued line
.subckt other a b
c1 a b 1p
.ends other

.subckt sc_integrator vdd vss e1 e5 vcm nbias out vint sn ci
.param cu_side=6.91
xcdv0 sn bdv sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcdv1 sn bdv sky130_fd_pr__cap_mim_m3_1
+ w={cu_side} l={cu_side}
xcbe sn bbe sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
xcint0 ci vint sky130_fd_pr__cap_mim_m3_1 w={cu_side} l={cu_side}
cint1 vint ci 100a
cwire_sn sn vss 10f
cwire_ci ci vss 5f
xsu sn g_u vint vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends sc_integrator
