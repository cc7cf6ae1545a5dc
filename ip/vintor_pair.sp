* vintor_pair: the error amplifier's input pair, pfet_01v8_lvt, common centroid.
* Each side is 8 fingers of W = 75 um, L = 5 um: 3000 um^2 a side, so that the offset sigma is
* 10.9 mV*um * sqrt(2/3000 um^2) = 0.28 mV (architecture, Budgets: at most 0.45 mV), and the
* large gate area keeps its flicker share small. W/L = 120 a side at 4 to 5 uA keeps the pair in
* weak inversion and its Vsg low: at sf, -40 C, 1.62 V, where the lvt pfet is slowest against
* the highest input common mode (0.84 V, and a few mV more at code 31, whose higher Vout lifts
* I1 and the bias), the tail keeps 0.087 V at code 31 (psrr bench's operating point, schematic;
* at W = 60 um it had 0.077 V there and 0.083 V at code 16; at W/L = 48, 0.05 V). A larger W/L
* lowers the tail at fs, 125 C, where the stage-1 stack is shortest (W = 75 um: amplifier gain
* 69.2 dB there, 70.6 dB at W = 60 um; loop bench), so W/L stops here. Stage-1 gain comes from
* the cascodes in vintor_ea, not from the pair's L. The pair sits in its own n-well tied to its source s, so there is no body
* effect. Every finger is its own instance (its own mismatch draw). Junction areas as drawn: each
* source 0.30 um wide (beside the n-tap butted into every source strip, which ties the well to s
* within the latch-up distance along the 75 um fingers); each drain a 0.29 um strip shared with
* the same side's neighbour (half of it each), except the two end A fingers, whose drains face
* the dummies alone. The block is drawn (layout/core.py, ABBA four times with a held-off
* dummy at each end): its wire loads come from the extracted layout. g1 (d1) is the mirror's
* diode side, g2 (d2) the output side. vss is where the n-well's capacitance to the substrate
* lands (the extracted layout has it; the schematic has no device on it).
.subckt vintor_pair s g1 g2 d1 d2 vss
xm1_1 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=21.75 ps=150.6 pd=150.58
xm2_1 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm2_2 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm1_2 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm1_3 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm2_3 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm2_4 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm1_4 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm1_5 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm2_5 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm2_6 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm1_6 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm1_7 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm2_7 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm2_8 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=10.875 ps=150.6 pd=75.29
xm1_8 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=75 l=5 as=22.5 ad=21.75 ps=150.6 pd=150.58
.ends vintor_pair
