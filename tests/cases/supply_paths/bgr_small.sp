* A small top level for the supply-path rewrite's tests: the amplifier, a bias cell, a
* start-up, and a capacitor from pbias to vdd.
.subckt vintor_bgr vdd vss vout trim4 trim3 trim2 trim1 trim0
xea   vdd vss a b vout pbias vintor_ea
xbias vdd vss vout pbias vintor_bias
xsu   vdd vss vout a pbias vintor_startup
cwpv  pbias vdd 50f
cwvout vout vss 150f
.ends vintor_bgr
