* pair_match: the input pair's offset on a mismatch sample (architecture, Budgets: input offset sigma)
* vintor_pair alone, biased as the amplifier biases it: a 9 uA tail current into the common
* source s, both gates at the input common mode vcm (0.8 V, near the cold end of VEB1), both
* drains held 0.25 V below s (the level that the folded cascodes give them) by 0 V sources that
* measure the drain currents. The pair's own gm comes from a 1 mV differential step at the
* gates on the same sample, and vos_mv = (I(d1) - I(d2)) / gm: the differential input (g1 - g2)
* that balances the two drain currents. Also prints gm_us, the tail's level vs_v, the pair's
* vsg_v and the two drain currents.
* The source, the drains and the n-well float together on the tail: the operating point starts
* from s at 1.2 V, and vos_mv is printed only when the two drain currents add up to the tail
* (within 1%) with the pair on (0 < vsg < 1.2 V), so that an operating point that ran off
* prints no figure and the row fails instead of passing on it.
.param vcm = 0.8
vsup vdd 0 dc {vdd}
vsub vss 0 dc 0
itail vdd s dc 9u
vg1 g1 0 dc {vcm}
vg2 g2 0 dc {vcm}
* drains follow the source 0.25 V below it
efol sf 0 s 0 1
vdrop sf dd dc 0.25
vd1 d1 dd dc 0
vd2 d2 dd dc 0
xdut s g1 g2 d1 d2 vss vintor_pair
.nodeset v(s)=1.2 v(sf)=1.2 v(dd)=0.95 v(d1)=0.95 v(d2)=0.95
.csparam vcm_c = {vcm}
.control
set num_threads=1
op
let i1 = i(vd1)
let i2 = i(vd2)
let idiff0 = i1 - i2
let isum_err = abs(i1 + i2 - 9e-6) / 9e-6
let vs_v = v(s)
let vsg_v = v(s) - v(g1)
let ok0 = 0
if isum_err < 0.01
  if vsg_v > 0
    if vsg_v < 1.2
      let ok0 = 1
    end
  end
end
* 1 mV differential step: g1 up 0.5 mV, g2 down 0.5 mV
let vhi = vcm_c + 0.5e-3
let vlo = vcm_c - 0.5e-3
alter vg1 dc = $&vhi
alter vg2 dc = $&vlo
op
let i1s = i(vd1)
let i2s = i(vd2)
let idiff1 = i1s - i2s
let isum_err1 = abs(i1s + i2s - 9e-6) / 9e-6
let gm = (op1.idiff0 - idiff1) / 1e-3
let gm_us = 1e6 * gm
let i1_ua = 1e6 * op1.i1
let i2_ua = 1e6 * op1.i2
let vs = op1.vs_v
let vsg = op1.vsg_v
echo "vs_v = $&vs"
echo "vsg_v = $&vsg"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "gm_us = $&gm_us"
if op1.ok0 > 0
  if isum_err1 < 0.01
    if gm > 1e-6
      let vos_mv = 1e3 * op1.idiff0 / gm
      echo "vos_mv = $&vos_mv"
    end
  end
end
.endc
.end
