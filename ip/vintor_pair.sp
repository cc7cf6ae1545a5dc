* vintor_pair: the error amplifier's input pair, pfet_01v8_lvt, common centroid.
* Each side is 8 fingers of W = 60 um, L = 5 um: 2400 um^2 a side, so that the offset sigma is
* 10.9 mV*um * sqrt(2/2400 um^2) = 0.31 mV (architecture, Budgets: at most 0.45 mV), and the
* large gate area keeps its flicker share small. W/L = 96 a side at 4 to 5 uA keeps the pair in
* weak to moderate inversion and its Vsg low: at sf, -40 C, 1.62 V, where the lvt pfet is
* slowest against the highest input common mode (0.84 V), the tail keeps 0.083 V (loop bench;
* at W/L = 48 it had 0.05 V). A larger W/L lowers the tail at fs, 125 C, where the stage-1 stack
* is shortest, so W/L stops here. Stage-1 gain comes from the cascodes in vintor_ea, not from
* the pair's L. The pair sits in its own n-well tied to its source s, so there is no body
* effect. Every finger is its own instance (its own mismatch draw). Junction areas as drawn: each
* source 0.30 um wide (beside the n-tap butted into every source strip, which ties the well to s
* within the latch-up distance along the 60 um fingers); each drain a 0.29 um strip shared with
* the same side's neighbour (half of it each), except the two end A fingers, whose drains face
* the dummies alone. The block is drawn (layout/core.py, ABBA four times with a held-off
* dummy at each end): its wire loads come from the extracted layout. g1 (d1) is the mirror's
* diode side, g2 (d2) the output side. vss is where the n-well's capacitance to the substrate
* lands (the extracted layout has it; the schematic has no device on it).
.subckt vintor_pair s g1 g2 d1 d2 vss
xm1_1 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=17.4 ps=120.6 pd=120.58
xm2_1 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm2_2 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm1_2 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm1_3 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm2_3 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm2_4 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm1_4 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm1_5 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm2_5 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm2_6 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm1_6 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm1_7 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm2_7 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm2_8 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=8.7 ps=120.6 pd=60.29
xm1_8 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=60 l=5 as=18 ad=17.4 ps=120.6 pd=120.58
.ends vintor_pair
