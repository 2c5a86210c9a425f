* The cells of bench startup
* unit_array, extracted by Magic
.subckt unit_array vdd vss
.ends
* pnp_quad, extracted by Magic
.subckt pnp_quad e1 e5 vss
.ends
* bias_ota
.subckt bias_ota vdd vss inp inn out nbias_in
.ends
