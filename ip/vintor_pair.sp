* vintor_pair: the error amplifier's input pair, pfet_01v8_lvt, common centroid.
* Each side is 8 fingers of W = 30 um, L = 5 um: 1200 um^2 a side, so that the offset sigma is
* 10.9 mV*um * sqrt(2/1200 um^2) = 0.45 mV (architecture, Budgets: input offset sigma), and the
* large gate area keeps its flicker share small. W/L = 48 at about 5 uA a side keeps the pair
* in weak inversion (most gm per uA, for white noise) and its Vsg near |Vth|, which leaves the
* tail its 0.1 V at ss_cold (input common mode 0.85 V, 1.62 V supply). Stage-1 gain comes from
* the cascodes in vintor_ea, not from the pair's L. The pair sits in its own n-well tied to its
* source s, so there is no body effect. Every finger is its own instance (its own mismatch
* draw). Junction areas: 0.29 um of diffusion each side of a finger; wire loads are estimates.
* g1 (d1) is the mirror's diode side, g2 (d2) the output side.
.subckt vintor_pair s g1 g2 d1 d2
xm1_1 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm2_1 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm2_2 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm1_2 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm1_3 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm2_3 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm2_4 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm1_4 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm2_5 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm1_5 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm1_6 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm2_6 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm2_7 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm1_7 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm1_8 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm2_8 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=30 l=5 as=8.7 ad=8.7 ps=60.58 pd=60.58
* estimated wire loads (undrawn): the common-centroid crossings
cwd1 d1 s 40f
cwd2 d2 s 40f
cwg1 g1 s 30f
cwg2 g2 s 30f
.ends vintor_pair
