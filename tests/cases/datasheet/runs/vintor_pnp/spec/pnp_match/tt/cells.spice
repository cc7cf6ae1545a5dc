* The cells of bench pnp_match
* vintor_pnp, extracted by Magic
.subckt vintor_pnp a b
.ends
