* pnp_quad: Q1 on e1 and Q5 on e5, four W3p40L3p40 units each

* The eight units are drawn as two cross-coupled quads, ABBA over BAAB (A in Q1, B in Q5),
* inside a ring of dummies. The dummies are layout only and are not in this netlist.
.subckt pnp_quad e1 e5 vss
xq1_0 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_2 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1_3 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5_0 vss vss e5 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5_1 vss vss e5 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5_2 vss vss e5 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq5_3 vss vss e5 sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_quad
