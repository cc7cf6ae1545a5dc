* vintor_pair: the error amplifier's input pair, pfet_01v8_lvt, common centroid, drawn
* (layout/core.py, ABBA four times with a held-off dummy at each end): its wire loads come from
* the extracted layout. g1 (d1) is the mirror's diode side, g2 (d2) the output side. The pair
* sits in its own n-well tied to its source s, so there is no body effect; vss is where the
* n-well's capacitance to the substrate lands (the extracted layout has it; the schematic has no
* device on it).
.subckt vintor_pair s g1 g2 d1 d2 vss
* 8 fingers a side of W 100, L 5 um, each its own instance (its own mismatch draw): 4000 um^2 a
* side for an offset sigma of 10.9 mV*um * sqrt(2/4000 um^2) = 0.24 mV (architecture, Budgets:
* at most 0.45 mV) and a small flicker share. W/L 160 a side at 3.5 to 4 uA: weak inversion and
* a low Vsg, so that the tail keeps 0.105 V at sf, -40 C, 1.62 V, code 31 (psrr bench), which its
* supply rejection at 100 kHz needs; a larger W/L lowers the tail at fs, 125 C, where the stage-1
* stack is shortest (docs/failures/psrr-100k-sf-cold-tail.md). Stage-1 gain comes from the
* cascodes in vintor_ea, not from the pair's L.
* Junction areas as drawn: each source 0.30 um wide, beside the n-tap butted into every source
* strip (the well tied to s within the latch-up distance along the 100 um fingers); each drain a
* 0.29 um strip shared with the same side's neighbour (half of it each), but the two end A
* fingers' drains face the dummies alone.
xm1_1 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=29 ps=200.6 pd=200.58
xm2_1 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm2_2 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm1_2 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm1_3 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm2_3 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm2_4 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm1_4 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm1_5 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm2_5 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm2_6 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm1_6 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm1_7 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm2_7 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm2_8 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=14.5 ps=200.6 pd=100.29
xm1_8 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=100 l=5 as=30 ad=29 ps=200.6 pd=200.58
.ends vintor_pair
