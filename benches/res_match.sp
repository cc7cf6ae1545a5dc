* res_match: the resistor row alone (vintor_res), its ratios at trim code 16
* At code 16 the trim switches short seg3, seg2, seg1 and seg0 and leave seg4 in (architecture,
* Blocks and ports; ip/vintor_res.sp): here s4, s3, s2, s1 and s0 are one node, so that
* R2 = seg4 + r2h + r2q + r2a = 8 + 1/2 + 1/4 + 59 = 67.75 units, R1 = 34 and R3 = 10 units.
* Voltage sources hold the ports near the core's operating point at 27 C: vout at the nominal,
* a and b at about VEB1, e2 one dVEB (73 mV) below b, so that each unit carries about the
* current and voltage it has in the core. Each resistor's current is read in its own source:
* I1 in va, I3 in ve2, I2 = I3 + the current into vb. Prints
*   r2_r3 = R2/R3 (67.75/10 = 6.775 by unit count), the row's figure;
*   r2_r1 = R2/R1 (67.75/34 = 1.993);
*   r_unit_kohm = R3/10, the unit's value at this corner (for reading, no row).
.include ip/vintor_nominal.spi
.param veb = 0.65
.param dveb = 0.073
vss  vss 0 0
xdut vout a b e2 s0 s0 s0 s0 s0 vss vintor_res
vout vout 0 dc {vnom}
va   a    0 dc {veb}
vb   b    0 dc {veb}
ve2  e2   0 dc {veb - dveb}
.control
set num_threads=1
op
let i1 = i(va)
let i3 = i(ve2)
let i2 = i(vb) + i(ve2)
let r1 = (v(vout) - v(a))/i1
let r2 = (v(vout) - v(b))/i2
let r3 = (v(b) - v(e2))/i3
let r2r3 = r2/r3
let r2r1 = r2/r1
let runit = r3/10/1000
echo "r2_r3 = $&r2r3"
echo "r2_r1 = $&r2r1"
echo "r_unit_kohm = $&runit"
.endc
.end
