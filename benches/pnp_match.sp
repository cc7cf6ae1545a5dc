* pnp_match: the drawn pnp leaf alone (vintor_pnp), dVEB of Q2 against Q1 at the leg currents.
* I1 = 7.3 uA is forced into a (Q1, one unit) and I2 = 3.65 uA into e2 (Q2, eight units, so
* 0.46 uA a unit): a current density ratio of 16. Prints dveb_mv = V(a) - V(e2) and
* dveb_ratio = dVEB / (VT ln 16), with VT = kT/q at the run's own temperature, which the deck
* reads from the simulator (a B source on `temper`), never from a number written here. The ratio
* is near 1 at every temperature; one Q2 unit lost from the strap gives ln 14 / ln 16 = 0.952.
* The currents come from {vdd} through ideal sources, so the supply only sets their compliance.
vsup vdd 0 {vdd}
xdut a e2 0 vintor_pnp
i1 vdd a dc 7.3u
i2 vdd e2 dc 3.65u
* the run's absolute temperature in kelvin, as the simulator holds it
btk tk 0 v=temper+273.15
rtk tk 0 1meg
.control
set num_threads=1
op
let vt = 1.380649e-23*v(tk)/1.602176634e-19
let dveb = v(a) - v(e2)
let dveb_mv = dveb*1e3
let dveb_ratio = dveb/(vt*ln(16))
let temp_k = v(tk)
echo "dveb_mv = $&dveb_mv"
echo "dveb_ratio = $&dveb_ratio"
echo "temp_k = $&temp_k"
.endc
.end
