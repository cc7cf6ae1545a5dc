* The amplifier defined twice: the rewrite must refuse to guess which one.
.subckt vintor_ea vdd vss inp inn out pbias
xa    out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends vintor_ea
.subckt vintor_ea vdd vss inp inn out pbias
xa    out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends vintor_ea
