* bipolar_core: unit_array feeding pnp_quad

.include unit_array.sp
.include pnp_quad.sp

.subckt bipolar_core vdd vss vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 e1 e5
xunits vdd vss vbp vbpc sel0 sel1 sel2 sel3 sel4 sel5 e1 e5 unit_array
xpnp e1 e5 vss pnp_quad
.ends bipolar_core
