* vintor_bgr: the top level's port line, for the datasheet's tests.
.subckt vintor_bgr vdd vss vout trim4 trim3 trim2 trim1 trim0
.ends vintor_bgr
