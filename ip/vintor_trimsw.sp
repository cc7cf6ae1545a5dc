* vintor_trimsw: five pfet_01v8_lvt switches across the R2 trim segments, with their gate buffers.
* A trim bit at 1 opens its switch and puts its segment into R2 (Vout up by about 5 mV an LSB);
* code 16 is nominal. Segments: bit 0 1.0 kohm, bit 1 2.0, bit 2 4.0, bit 3 8.0, bit 4 16.0 kohm.
* Wells sit at vout, so no switch sees vdd: Ron depends on Vsg = Vsegment - 0 V, not on the
* supply (PSRR).
.subckt vintor_trimsw vdd vss vout s0 s1 s2 s3 s4 trim4 trim3 trim2 trim1 trim0
* switches, source at the vout side. Ron at most 0.05 of the segment shorted, the same fraction
* for every bit (W scales with the segment's conductance) so that the code stays binary-linear:
* W 400 um for bit 0, halved for each bit up (bit 4 a little wider: its source sits at vout
* itself); Ron/segment 0.033 at tt, 0.038 at ff_hot, 0.046 at the worst crossing (ss, low R and
* C, 125 C, 1.62 V; trimsw bench, crossings scan).
* L = 0.7 um, twice the lvt minimum: an off switch's gate is only 0.4 V above its source at
* 1.62 V, and at 0.35 um its leakage followed the supply at fs, 125 C
* (docs/failures/trim-switch-leakage-at-fs-hot.md, trim-switch-ron.md)
xsw4  s4 g4 vout vout sky130_fd_pr__pfet_01v8_lvt w=28 l=0.7 as=8.12 ad=8.12 ps=56.58 pd=56.58
xsw3  s3 g3 s4   vout sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7 as=14.5 ad=14.5 ps=100.58 pd=100.58
xsw2  s2 g2 s3   vout sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 as=29 ad=29 ps=200.58 pd=200.58
xsw1  s1 g1 s2   vout sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 as=58 ad=58 ps=400.58 pd=400.58
xsw0  s0 g0 s1   vout sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 as=116 ad=116 ps=800.58 pd=800.58
* gate buffers: pin -> n -> g, two inverters from vddf; a high pin drives the gate to vddf (switch
* off). L = 1 um, so that their leakage leaves vddf 0.02 mV (tt) to 0.19 mV (ff_hot) under vdd
* (docs/failures/trim-buffer-leakage.md)
xi4n  n4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi4p  n4 trim4 vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo4n  g4 n4    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo4p  g4 n4    vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi3n  n3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi3p  n3 trim3 vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo3n  g3 n3    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo3p  g3 n3    vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi2n  n2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi2p  n2 trim2 vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo2n  g2 n2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo2p  g2 n2    vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi1n  n1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi1p  n1 trim1 vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo1n  g1 n1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo1p  g1 n1    vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi0n  n0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi0p  n0 trim0 vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo0n  g0 n0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo0p  g0 n0    vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
* the buffers' supply filter, vdd to vddf: 10 x (w 0.35, l 100), about 1 Mohm, and 1 pF of MIM to
* vss (22.4 um square, 500 um^2). An off gate sits over its channel and its n-well at vout (about
* 4.5 pF at code 31), so it must not follow vdd (review of the plan for the output's edges, F3):
* with those gates the corner is near 30 kHz (docs/failures/trim-gates-supply-path.md)
xrf1  vdd  rf1  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf2  rf1  rf2  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf3  rf2  rf3  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf4  rf3  rf4  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf5  rf4  rf5  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf6  rf5  rf6  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf7  rf6  rf7  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf8  rf7  rf8  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf9  rf8  rf9  vss sky130_fd_pr__res_high_po w=0.35 l=100
xrf10 rf9  vddf vss sky130_fd_pr__res_high_po w=0.35 l=100
xcf   vddf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* estimated wire loads (undrawn)
cws4  s4 vss 20f
cws3  s3 vss 20f
cws2  s2 vss 20f
cws1  s1 vss 20f
cws0  s0 vss 20f
.ends vintor_trimsw
