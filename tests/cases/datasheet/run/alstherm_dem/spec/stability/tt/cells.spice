* The cells of bench stability
* bias_ota
.subckt bias_ota vdd vss inp inn out nbias_in
.ends
