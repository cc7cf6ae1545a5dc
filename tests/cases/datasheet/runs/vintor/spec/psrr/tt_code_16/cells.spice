* The cells of bench psrr
* vintor_pnp, extracted by Magic
.subckt vintor_pnp a b
.ends
* vintor_res, extracted by Magic
.subckt vintor_res a b
.ends
* vintor_pair, extracted by Magic
.subckt vintor_pair a b
.ends
* vintor_bias
.subckt vintor_bias a b
.ends
