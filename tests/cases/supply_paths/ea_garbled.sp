* An element on vdd that the rewrite cannot read (a lone name and node): it must refuse it.
.subckt vintor_ea vdd vss inp inn out pbias
xa    out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
kx vdd
.ends vintor_ea
