* int_ota: folded-cascode OTA of the SC integrator

.subckt int_ota vdd vss inp inn out nbias

* Tail, 5 units of the nbias diode (0.8 uA). The m copies here and in the
* folding sources share one mismatch draw, which only moves the offset that CDS
* removes.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, gm/ID about 22 at 0.4 uA each
xinp foldl inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn foldr inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* folding sources, 0.8 uA each, gm/ID about 11, long for output resistance
xsrcl foldl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrcr foldr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet cascodes, 0.4 uA, gm/ID about 13, body on source
xcpl mir vbpc foldl foldl sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpr out vbpc foldr foldr sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet cascodes, gm/ID about 16
xcnl mir vbnc botl vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnr out vbnc botr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-voltage cascode mirror, gm/ID about 14
xmnl botl mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnr botr mir vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbp: two units into a pfet diode at 2:5 of the folding sources
xb1 vbp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbpc: weak pfet diode, leaves the folding sources 0.13 to 0.2 V above VDSAT
xb2 vbpc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vbnc: weak nfet diode fed from a vbp copy (about one unit)
xb3p vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three l=8 devices in series, because the l=20 bin fails its parameter check at ss
xb3a vbnc vbnc vbm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3b vbm1 vbnc vbm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3c vbm2 vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

cwire_out out vss 5f
cwire_tail tail vss 2f
.ends int_ota
