* The cells of bench trimsw
* vintor_trimsw
.subckt vintor_trimsw a b
.ends
