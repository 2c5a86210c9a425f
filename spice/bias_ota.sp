* bias_ota: two-stage Miller OTA of the PTAT/R loop

.subckt bias_ota vdd vss inp inn out nbias_in

* input pair
xm1 o1 inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gm/ID 19 to 23 at I_u/2 a side, 48 um2 for offset
xm2 d2 inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail
xm5 tail nbias_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the nbias diode, one I_u

* mirror load
* Wide and in weak inversion, so that o1 stays above the pair's source at a 0.95 V tap and 1.62 V.
xm3 o1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ gm/ID 16 to 19
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output stage
* Two I_u in the sink keep the second pole above the loop's crossover with the mirror gates'
* 15 pF on out, and let out fall fast enough after start-up.
xm6 out o1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ four loads at four times their current
xm7 out nbias_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ two I_u

* Miller compensation, 5 pF with about 1 MOhm in series
xrz o1 cz vss sky130_fd_pr__res_high_po w=0.35 l=1000
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=50 l=50

cwire_out out vss 5f

.ends bias_ota
