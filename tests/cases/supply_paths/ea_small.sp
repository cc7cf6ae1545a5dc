* A small amplifier for the supply-path rewrite's tests (vintor/supply_paths.py): a pfet on
* vdd with its gate at pbias, one with its gate elsewhere, a capacitor that holds pbias to vdd,
* a capacitor to vss, and a line continued with '+'.
.subckt vintor_ea vdd vss inp inn out pbias
xa    out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
+ as=2.9 ad=2.9 ps=20.58 pd=20.58
xb    nb inp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
cpv   pbias vdd 1p
cout  out vss 1p
xn    out inn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends vintor_ea
