* comparator: StrongARM latch

* It holds its decision statically for as long as strobe is high. oa falls when inp is above inn.
.subckt comparator vdd vss inp inn strobe oa ob

* Clocked tail of one long device, about 30 uA, so a latch that a long simulator step holds half way
* draws little current, and the decision still takes only a few ns.
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Input pair, small to keep kickback low. inp is 4 % wider, an offset of a few mV that only shifts vint's
* band but decides a tie: in the reset cycle inp and inn are joined through the reset switch, and a
* symmetric latch then held both outputs half way for the whole of phi1 in simulation.
xinp xa inp tail vss sky130_fd_pr__nfet_01v8 w=1.04 l=0.5 ad=0.302 as=0.302 pd=2.66 ps=2.66
xinn xb inn tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair
xna oa ob xa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb ob oa xb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* precharge while strobe is low
xroa oa strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrob ob strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrxa xa strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrxb xb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The tail is precharged too, so the input pair is off between decisions and the charge on the gate
* at inn, which belongs to C_int's floating plate, is the same at every capture.
xrt tail strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

cwire_oa oa vss 2f
cwire_ob ob vss 2f
.ends comparator
