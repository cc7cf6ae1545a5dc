* The stage-2 cascode's gate resistor (xrq1) hung from a node other than pbias: the rewrite
* must refuse it, since it routes that resistor to the stage-2 source's gate.
.subckt vintor_ea vdd vss inp inn out pbias
xm6   x6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrq1  inp pcas vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends vintor_ea
