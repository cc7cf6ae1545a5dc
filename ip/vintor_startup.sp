* vintor_startup: bleed and kick. A bleed (two long pfets in series, gates at vss, a small current)
* pulls the sense node k up; the sense stack (two nfet_01v8_lvt, the upper one gated by vout)
* pulls it down once vout passes two lvt gate-source drops: 0.95 V (DC) at ss_cold, 0.63 V at
* 125 C, tracking the hold level v* of the vout-fed bias (which follows the bias's nfet VGS).
* While k is high the kick is fully on: it pulls pbias (tail and stage-2 source on), pushes
* current into node a (a far above b, so the amplifier drives vout up whatever the sign of its
* offset) and pushes vout itself. Once vout is past the release level, k is low and every kick
* device is off: only leakage remains. Peaks on a 1 us ramp (startup bench, ss_cold to ff_hot):
* 42 to 120 uA into a, 63 to 174 uA into vout, 1.8 to 4.9 uA out of pbias; once started, at
* most 0.035 nA into a and 1 nA into vout and pbias.
.subckt vintor_startup vdd vss vout a pbias
* bleed
xmb1  kb1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmb2  k   vss kb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
* sense: two lvt gate-source drops in deep weak inversion; W/L = 29 puts the level (DC) at
* 0.952 V at ss_cold, inside the plan's window of 0.95 to 1.05 V there, at 1.046 V at fs,
* -40 C, 1.98 V, the highest of the crossings (slow sense nfets, fast bleed pfets, the bleed
* at its strongest), and at 0.63 V at 125 C, 0.25 V or more above the bias's hold level v*
* (hold bench). The bleed's spread (0.38 to 1.18 uA at -40 C over skew and supply) moves the
* level by about 95 mV, nearly the whole window (docs/failures/release-window-at-crossings.md)
xms1  k   vout ks  vss sky130_fd_pr__nfet_01v8_lvt w=29 l=1 as=8.41 ad=8.41 ps=58.58 pd=58.58
xms2  ks  ks   vss vss sky130_fd_pr__nfet_01v8_lvt w=29 l=1 as=8.41 ad=8.41 ps=58.58 pd=58.58
* inverter: kn low while the kick is on
xmip  kn k vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmin  kn k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* kick into pbias: 2 to 5 uA while k is high (L = 8 um: the kit's L = 20 um bin misbehaves at ss)
xmkp  pbias k vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
* kick into node a: 40 to 120 uA while kn is low. With the legs off this lifts a far above b and
* vout (R1 = 68 kohm), which turns the pair's a side off: at an input common mode near 0 V the
* pair sits in triode and a small a - b would not steer it. Once the diodes conduct, Q1 holds a
* near VEB and a - b stays positive, the sign that drives vout up. Off, a standard-Vt pfet at
* W/L = 4 leaks far below 2 nA.
xmka  a kn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* kick into vout: 60 to 170 uA while kn is low. While the amplifier's inputs are still near 0 V
* its pair sits in triode and cannot steer; the kick and the sink limiter in vintor_ea keep the
* stage-2 sink from holding vout down. Off, it leaks under 1 nA at 125 C
xmkv  vout kn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* estimated wire loads (undrawn)
cwk   k  vss 10f
cwkn  kn vss 10f
.ends vintor_startup
