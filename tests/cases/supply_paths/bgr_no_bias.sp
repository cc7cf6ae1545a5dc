* A top level without a bias cell on vdd: the rewrite must refuse it (no source for pbias's
* reference).
.subckt vintor_bgr vdd vss vout trim4 trim3 trim2 trim1 trim0
xea   vdd vss a b vout pbias vintor_ea
xsu   vdd vss vout a pbias vintor_startup
.ends vintor_bgr
