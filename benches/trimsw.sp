* trimsw: on-resistance of each trim switch as a fraction of the segment it shorts (the plan
* holds each at 0.05 or less, the same fraction for every bit). The switch block alone, every
* pin at 0 V through 1 kohm (all switches on), wells at vout = nominal. For bit k the nodes above
* the switch sit at vout and those below it 1 mV lower, so that only switch k carries current;
* Ron = 1 mV / I. The segment is measured on one unit resistor of the core's kind at the same
* corner (bit 0 = half a unit, bit k = 2^(k-1) units). Prints ron_frac_k for each bit and
* ron_frac_max.
.include ip/vintor_nominal.spi
vsup vdd 0 dc {vdd}
vss  vss 0 0
xsw  vdd vss n5 n0 n1 n2 n3 n4 t4 t3 t2 t1 t0 vintor_trimsw
vn5  n5 0 dc {vnom}
vn4  n4 0 dc {vnom}
vn3  n3 0 dc {vnom}
vn2  n2 0 dc {vnom}
vn1  n1 0 dc {vnom}
vn0  n0 0 dc {vnom}
rt4  t4 0 1k
rt3  t3 0 1k
rt2  t2 0 1k
rt1  t1 0 1k
rt0  t0 0 1k
* one unit of the core's resistor array, body at vss, 1 V across it
xru  ru vss vss sky130_fd_pr__res_high_po w=1.41 l=7.5
vru  ru 0 dc 1
.csparam vhi = {vnom}
.csparam vlo = {vnom - 1m}
.control
set num_threads=1
op
let runit = 1/abs(i(vru))
* bit 0: n0..n0 1 mV low, n1..n5 at vout; only switch 0 carries current
alter vn0 dc = $&vlo
alter vn1 dc = $&vhi
alter vn2 dc = $&vhi
alter vn3 dc = $&vhi
alter vn4 dc = $&vhi
op
let ilow = i(vn0)
let frac = (1m/abs(ilow))/(0.5*op1.runit)
echo "ron_frac_0 = $&frac"
* bit 1: n0..n1 1 mV low, n2..n5 at vout; only switch 1 carries current
alter vn0 dc = $&vlo
alter vn1 dc = $&vlo
alter vn2 dc = $&vhi
alter vn3 dc = $&vhi
alter vn4 dc = $&vhi
op
let ilow = i(vn0) + i(vn1)
let frac = (1m/abs(ilow))/(1*op1.runit)
echo "ron_frac_1 = $&frac"
* bit 2: n0..n2 1 mV low, n3..n5 at vout; only switch 2 carries current
alter vn0 dc = $&vlo
alter vn1 dc = $&vlo
alter vn2 dc = $&vlo
alter vn3 dc = $&vhi
alter vn4 dc = $&vhi
op
let ilow = i(vn0) + i(vn1) + i(vn2)
let frac = (1m/abs(ilow))/(2*op1.runit)
echo "ron_frac_2 = $&frac"
* bit 3: n0..n3 1 mV low, n4..n5 at vout; only switch 3 carries current
alter vn0 dc = $&vlo
alter vn1 dc = $&vlo
alter vn2 dc = $&vlo
alter vn3 dc = $&vlo
alter vn4 dc = $&vhi
op
let ilow = i(vn0) + i(vn1) + i(vn2) + i(vn3)
let frac = (1m/abs(ilow))/(4*op1.runit)
echo "ron_frac_3 = $&frac"
* bit 4: n0..n4 1 mV low, n5..n5 at vout; only switch 4 carries current
alter vn0 dc = $&vlo
alter vn1 dc = $&vlo
alter vn2 dc = $&vlo
alter vn3 dc = $&vlo
alter vn4 dc = $&vlo
op
let ilow = i(vn0) + i(vn1) + i(vn2) + i(vn3) + i(vn4)
let frac = (1m/abs(ilow))/(8*op1.runit)
echo "ron_frac_4 = $&frac"
let worst = op2.frac
if op3.frac gt worst
  let worst = op3.frac
end
if op4.frac gt worst
  let worst = op4.frac
end
if op5.frac gt worst
  let worst = op5.frac
end
if op6.frac gt worst
  let worst = op6.frac
end
let runit_k = op1.runit/1000
echo "runit_kohm = $&runit_k"
echo "ron_frac_max = $&worst"
.endc
.end
