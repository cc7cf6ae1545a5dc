* vintor_trimsw: five pfet_01v8_lvt switches across the R2 trim segments, with their gate buffers.
* A trim bit at 1 opens its switch and puts its segment into R2 (Vout up by about 5 mV an LSB);
* code 16 is nominal. Each switch's Ron is at most 0.05 of the segment it shorts, and the same
* fraction for every bit (W scales with the segment's conductance), so the code stays
* binary-linear. Wells sit at vout, so no switch sees vdd: Ron depends on Vsg = Vsegment - 0 V,
* not on the supply (PSRR). L = 0.7 um, twice the lvt minimum: at L = 0.35 um an off switch
* (gate at vdd, only 0.4 V above its source at 1.62 V) leaked enough at fs, 125 C that its
* leakage followed the supply, and PSRR at code 31 fell to 41 dB (crossings scan); at 0.7 um it
* is 58 dB there. Segments: bit 0 1.0 kohm, bit 1 2.0, bit 2 4.0, bit 3 8.0, bit 4 16.0 kohm.
* W = 400 um for bit 0, halved for each bit up (bit 4 a little wider: its source sits at vout
* itself): Ron/segment 0.033 at tt, 0.038 at ff_hot, and 0.046 at ss with low R and C, 125 C,
* 1.62 V, the worst case of the crossings (trimsw bench, crossings scan; at 0.87 of these
* widths that case had 0.052).
* Gate buffers: two minimum inverters from vdd; a high pin drives the gate to vdd (switch off).
.subckt vintor_trimsw vdd vss vout s0 s1 s2 s3 s4 trim4 trim3 trim2 trim1 trim0
* switches, source at the vout side
xsw4  s4 g4 vout vout sky130_fd_pr__pfet_01v8_lvt w=28 l=0.7 as=8.12 ad=8.12 ps=56.58 pd=56.58
xsw3  s3 g3 s4   vout sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7 as=14.5 ad=14.5 ps=100.58 pd=100.58
xsw2  s2 g2 s3   vout sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 as=29 ad=29 ps=200.58 pd=200.58
xsw1  s1 g1 s2   vout sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 as=58 ad=58 ps=400.58 pd=400.58
xsw0  s0 g0 s1   vout sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 as=116 ad=116 ps=800.58 pd=800.58
* gate buffers: pin -> n -> g
xi4n  n4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi4p  n4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo4n  g4 n4    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo4p  g4 n4    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi3n  n3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi3p  n3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo3n  g3 n3    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo3p  g3 n3    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi2n  n2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi2p  n2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo2n  g2 n2    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo2p  g2 n2    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi1n  n1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi1p  n1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo1n  g1 n1    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo1p  g1 n1    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xi0n  n0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xi0p  n0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xo0n  g0 n0    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xo0p  g0 n0    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
* estimated wire loads (undrawn)
cws4  s4 vss 20f
cws3  s3 vss 20f
cws2  s2 vss 20f
cws1  s1 vss 20f
cws0  s0 vss 20f
.ends vintor_trimsw
