* Bench fixture around the top level: the supply's 10 ohm feed, the 10 pF + 100 kohm load and
* the five trim pins, each driven from {code} through 1 kohm with an edge as slow as the supply's
* ramp {tramp}. The supply source itself (vsup, node sup) is each deck's own. Nodes t4..t0 are the
* pins. A source's dc value serves .op, .ac and .noise; its pwl serves the transient.
.param b4 = {floor(code/16)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}
rsup sup vdd 10
vss  vss 0 0
rl   vout vss 100k
cl   vout vss {cload}
vt4  t4s 0 dc {vdd*b4} pwl(0 0 {tramp} {vdd*b4})
vt3  t3s 0 dc {vdd*b3} pwl(0 0 {tramp} {vdd*b3})
vt2  t2s 0 dc {vdd*b2} pwl(0 0 {tramp} {vdd*b2})
vt1  t1s 0 dc {vdd*b1} pwl(0 0 {tramp} {vdd*b1})
vt0  t0s 0 dc {vdd*b0} pwl(0 0 {tramp} {vdd*b0})
rt4  t4s t4 1k
rt3  t3s t3 1k
rt2  t2s t2 1k
rt1  t1s t1 1k
rt0  t0s t0 1k
