* hold: the hold level v* of the circuit without its start-up, against the start-up's release
* level (design review, R2). v*: the circuit of benches/core_blocks.spi (no start-up) is held at
* vout = {vhold} by a bench switch, then let go; above v* it climbs to its working point, below it
* falls to the zero state. Eight bisection steps between 0.2 and 1.2 V give v* within 4 mV
* (v_hold_v). Release: the start-up cell alone, its vout input swept up at the corner's supply
* with a and pbias at working levels, releases where its sense node k falls through half the
* supply (v_release_dc_v). Prints hold_margin_v = v_release_dc_v - v_hold_v.
.include ip/vintor_ea.sp
.include benches/core_blocks.spi
.include benches/fixture.spi
.param tramp=1e-6
.param code=16
.param cload=10p
.param vhold=0.7
vsup sup 0 dc {vdd}
* the mode line as the start-up leaves it once released: the low-noise loop (bench only)
vsm sm 0 dc 0
* the hold: a bench switch from a source at {vhold}, open after 2 us
vh    hs 0 dc {vhold}
vctl  ctl 0 pwl(0 1 2u 1 2.001u 0)
shold hs vout ctl 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e13
* the start-up cell alone: vout input swept, a and pbias held at working levels
xsu2  vdd vss vsu asu psu sm2 stv2 vintor_startup
* its stage-1 input as the amplifier gives it in the working state: stage 1 has its current
vstv2 stv2 0 dc 0
vvsu  vsu 0 dc 0
vasu  asu 0 dc 0.7
vpsu  psu 0 dc {vdd - 1.1}
.csparam vhalf = {0.5*vdd}
.control
set num_threads=1
option method=gear
dc vvsu 0 1.3 0.002
meas dc v_release_dc_v when v(xsu2.k)=$&vhalf fall=1
* the search's state lives in the const plot, which every analysis's plot can see: created
* there, then updated as const.NAME from the analyses' plots
let vr = v_release_dc_v
setplot const
let vrel = 0
let lo = 0.2
let hi = 1.2
let n = 0
let mid = 0.7
let vend = 0
setplot dc1
let const.vrel = vr
while n lt 8
  let const.mid = (lo + hi)/2
  alterparam vhold = $&mid
  reset
  tran 0.05u 60u 0 0.2u
  let const.vend = v(vout)[length(v(vout)) - 1]
  if vend gt 1.1
    let const.hi = mid
  else
    let const.lo = mid
  end
  echo "hold: vout held at $&mid V ends at $&vend V"
  let const.n = n + 1
end
let v_hold = (lo + hi)/2
echo "v_hold_v = $&v_hold"
let margin = vrel - v_hold
echo "hold_margin_v = $&margin"
.endc
.end
