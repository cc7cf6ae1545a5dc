* vintor_ea: two-stage Miller error amplifier of the Kuijk core.
* Stage 1: pfet_01v8_lvt pair (vintor_pair) into an nfet mirror. inp (node a) drives the
* output-side gate g2 and inn (node b) the diode-side gate g1, so that stage 1 inverts inp and
* the nfet common-source stage 2 turns it back: out rises with inp - inn.
* Stage 2: nfet common source sinking, pfet source (from pbias) feeding vout, the legs, the
* load and Rb. Miller Cc is MIM (a MOS cap sits in depletion at ss_cold); Rz is a kit resistor.
* Currents at tt (operating point of the loop deck): tail 8.2 uA (6.4 uA at ss_cold), of which
* 1.1 uA feeds the cascode-bias diode and 7.1 uA the pair; stage-2 source 47 uA (640/25 of the
* pbias diode, cascoded), sink 22 uA, cascode bias 1.1 uA, the stage-2 cascode's gate 0.23 uA.
* Headroom: the stage-1 stack runs from the tail (input common mode plus the pair's Vsg) down to
* d1 (one lvt VGS plus 0.05 V). It is shortest at fs, 125 C (fast pfet, slow nfet, common mode
* 0.56 V): about 0.33 V for the pair and its cascode together, which caps the gain there at
* about 67 dB (docs/failures/stage1-cascode-bias-from-ground.md,
* docs/failures/psrr-100k-sf-cold-tail.md).
.subckt vintor_ea vdd vss inp inn out pbias
* tail: weak inversion (W/L = 150) so it saturates within about 80 mV at ss_cold, where the
* pair's source sits at 1.45 V on a 1.62 V supply. L = 2 (against the pbias diode's 1) for its
* output conductance: at sf, -40 C, 1.62 V its Vsd is 0.105 to 0.119 V over codes 0 to 31, and
* what vdd moves in its current reaches vout above the mirror's pole; at L = 1 (125/1, 9.5 uA
* there) PSRR at 100 kHz was 30.8 dB at code 31, here 40.7 dB (psrr bench, schematic of the
* undrawn blocks; docs/failures/psrr-100k-sf-cold-tail.md). Its current, 8.2 uA at tt, is about
* four times the pbias diode's 2.0 uA (W/L 150 against 25, less at the longer L)
xmt    tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=2 as=87 ad=87 ps=600.58 pd=600.58
xpair  tail inn inp p1 p2 vss vintor_pair
* pair cascodes (lvt, wells at the tail): their gate vcp hangs from the tail (xmcd below), so the
* pair's Vsd is the difference of two lvt pfet drops, about 0.2 V at every skew and temperature
* (0.20 V at tt, 0.16 V at ss_cold, 0.24 V at ff_hot), and no longer follows the nfet-to-pfet
* skew as with a ground-referenced vcp (design review of the built circuit, C1). The cascodes
* lift stage 1's output resistance: stage 1 gives about 67 dB at tt.
xmc1   d1 vcp p1 tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
xmc2   d2 vcp p2 tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
* nfet mirror, low-voltage cascode with degenerated lvt devices. Each mirror side is two
* 256/1 lvt devices in parallel (W/L = 512: deep weak inversion, the lowest VGS for the stack:
* d1 = 0.28 V at ff_hot, 0.37 V at tt) over 11 kohm (0.05 V at 4.4 uA): gm*R of about 2 cuts
* their noise current. Their gate area (512 um^2 a side) sets the mirror's pole at d1, and above
* the loop's crossover what vdd moves in the tail's current reaches d2 as the part the mirror
* does not yet copy, about f/fp: at 512/2 (2048 um^2 a side) PSRR at 100 kHz was 37.2 dB at sf,
* -40 C, 1.62 V, code 31 with the 45 pF Miller capacitor, at 256/1 44.0 dB (psrr bench and the
* psrr_paths bench's tail path, schematic; docs/failures/psrr-100k-sf-cold-tail.md), for
* 0.6 uVrms more noise at tt (79.5 against 78.9, their flicker) and 0.2 dB less gain at fs,
* 125 C. The cascodes (48/3, long for their output resistance at 125 C) lift the output
* resistance at d2; the stage-2 sink holds d2 within about 25 mV of d1.
xm3    n3 d1 m3 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 as=74.24 ad=74.24 ps=512.58 pd=512.58
xm3b   n3 d1 m3 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 as=74.24 ad=74.24 ps=512.58 pd=512.58
xm4    n4 d1 m4 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 as=74.24 ad=74.24 ps=512.58 pd=512.58
xm4b   n4 d1 m4 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 as=74.24 ad=74.24 ps=512.58 pd=512.58
xr3    m3 vss vss sky130_fd_pr__res_high_po w=1.41 l=46.5
xr4    m4 vss vss sky130_fd_pr__res_high_po w=1.41 l=46.5
xm3c   d1 vcn n3 vss sky130_fd_pr__nfet_01v8 w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
xm4c   d2 vcn n4 vss sky130_fd_pr__nfet_01v8 w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
* cascode bias: about 1.1 uA from pbias (0.5x the pbias diode) through two nfet diodes in series.
* The lower one (lvt, vnl) sets the sink xmcs; the upper one (160/1, weak inversion) adds a small
* VGS for vcn, which leaves M3 and M4 a Vds of 0.09 V (ff_hot) to 0.33 V (ss_cold) under the
* nfet cascodes. vcp: a weak lvt pfet diode (1/2, strong inversion) from the tail into the
* 1.1 uA sink xmcs, so that vcp = tail - Vsg(diode) and the pair keeps its Vsd wherever the
* tail sits. The sink's current is taken from the tail, not from the pair's supply.
xmcp   vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 as=3.63 ad=3.63 ps=25.58 pd=25.58
xmcn   vcn vcn vnl vss sky130_fd_pr__nfet_01v8 w=160 l=1 as=46.4 ad=46.4 ps=320.58 pd=320.58
xmcl   vnl vnl vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmcd   vcp vcp tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcs   vcp vnl vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* stage 2 sink: lvt, W/L = 512 in weak inversion for gm (stage 2 drives about 26 kohm of load,
* legs and Rb) and for a VGS as low as the mirror's: at its 15 to 27 uA its VGS sits within about
* 25 mV of d1, a systematic offset of tens of uV after stage 1's gain
xm5    x5 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=512 l=1 as=148.48 ad=148.48 ps=1024.58 pd=1024.58
* sink limiter: an nfet diode from out into M5's drain. At Vout = 1.22 V it drops one VGS and
* leaves M5 0.7 V; with out near 0 V it is off, so that the sink cannot hold Vout down against
* the start-up's kick while stage 1 is out of its range (no false state at power-up)
xm5l   out out x5 vss sky130_fd_pr__nfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* stage 2 source: xm6, 25.6x the pbias diode (vintor_bias), weak inversion; it covers the load
* (12 uA), the legs (12 uA), Rb (2 uA) and the sink (16.5 uA at ss_hot, 22 uA at tt: psrr deck,
* code 16). Above the loop's crossover vout is held only by 1/gm5, so whatever current the
* supply pushes through the source lands on vout (design review of the drawn core and the whole
* circuit, E3). Uncascoded, its output conductance (2.7 uS at tt, 4.2 uS at ss_hot with 0.29 V
* across it at code 31) gave 46.9 dB at 100 kHz at tt and 38.1 dB at ss_hot, code 31
* (psrr_paths bench, the stage-2 source's path; docs/supply-paths.md). Now cascoded by xm6c in
* its own n-well (tied to x6): xm6 keeps 0.09 V (ss_cold) to 0.16 V (ff_hot) and the cascode the
* rest, 0.16 V at ss_hot, code 31, the least (1.62 V against Vout 1.326 V): that path gives 51.9
* and 52.8 dB at 100 kHz and 1 MHz at tt, 43.9 and 42.1 dB at ss_hot, code 31. xm6 is 640 um
* rather than 600 um to give back the current that its lower Vsd takes (sink 16.5 uA at
* ss_hot, code 16, against 15.8 uA before)
xm6    x6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=1 as=185.6 ad=185.6 ps=1280.58 pd=1280.58
xm6c   out pcas x6 x6 sky130_fd_pr__pfet_01v8 w=600 l=1 as=174 ad=174 ps=1200.58 pd=1200.58
* the cascode's gate pcas hangs from pbias: pcas = pbias - I*R, R 5 x (w 0.35, l 100), about
* 0.5 Mohm, I 0.17 to 0.34 uA from the sink xmqs (a 1:5 copy of the cascode-bias diode xmcl),
* 0.09 to 0.16 V (ss_cold to ff_hot). Tied to pbias, it moves with pbias at power-up and in
* every operating-point search: a gate from a pfet diode of its own on vdd left the whole
* circuit's operating point unsolved at some codes at tt and at the sf cold crossing
* (docs/failures/cascode-gate-convergence.md). The sink's 0.23 uA (tt) goes through the pbias
* diode, which the bias mirror's 9.4:10 makes up (vintor_bias)
xrq1   pbias rq1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq2   rq1 rq2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq3   rq2 rq3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq4   rq3 rq4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq5   rq4 pcas vss sky130_fd_pr__res_high_po w=0.35 l=100
xmqs   pcas vnl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* pcas held to vdd above 1/(2 pi R C) = 64 kHz: 4.9 pF of MIM, two 2.45 pF layers stacked
* (cap_mim_m3_1 under cap_mim_m3_2, 35 um square, 1,225 um^2), top plates on pcas. To vdd, not to
* pbias: with 10 pF on 1 Mohm the psrr deck gave 45.5 dB at 100 kHz at ss_hot, code 31, with
* the capacitor to vdd and 38.2 dB with it to pbias; but 10 pF on 1 Mohm (10 us) slowed the
* settling at tt to 59.9 us, and 4.9 pF on 0.5 Mohm settles in 35.7 us (startup bench;
* docs/failures/cascode-gate-settling.md)
xcq1   pcas vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcq2   pcas vdd sky130_fd_pr__cap_mim_m3_2 w=35 l=35
* Miller compensation, also the noise band's filter: Cc = 45 pF, two 22.5 pF MIM layers stacked
* (cap_mim_m3_1 under cap_mim_m3_2, 105.3 um square, 11,100 um^2 of the macro). It brings the
* loop's crossover from about 160 kHz to 25 kHz at tt (20 to 32 kHz over the five corners; beta-
* - beta+ = 0.11), so that the white noise of the amplifier, the core resistors and the diodes'
* shot noise is cut above it: 101.8 to 78.9 uVrms at tt (noise deck; docs/noise.md). At 60 pF
* (74.7 uVrms) the loop settled after the start-up's release in 56 us at ss_cold against the
* 50 us bar; at 45 pF in 45.3 us at most (startup bench, codes 0 to 31;
* docs/failures/settle-after-pbias-capacitor.md). Top plate (c0) on the zero resistor's side;
* Rz about 8 kohm, above 1/gm5, puts the zero in the LHP
xrz    d2 cz vss sky130_fd_pr__res_high_po w=0.69 l=15.6
xcc1   cz out sky130_fd_pr__cap_mim_m3_1 w=105.3 l=105.3
xcc2   cz out sky130_fd_pr__cap_mim_m3_2 w=105.3 l=105.3
* estimated wire loads (undrawn; the pair's own are in its extracted layout)
cwtail tail vss 50f
cwd2   d2   vss 40f
cwd1   d1   vss 40f
cwout  out  vss 80f
.ends vintor_ea
