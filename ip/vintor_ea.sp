* vintor_ea: two-stage error amplifier of the Kuijk core, with a settling mode.
* Stage 1: lvt pfet pair (vintor_pair) with lvt cascodes into a degenerated nfet mirror with nfet
* cascodes; inp (node a) drives the output side, so out rises with inp - inn. Stage 2: lvt nfet
* sink, cascoded pfet source from pbias. Compensation, 98 pF at low frequency (the noise band's
* filter, crossover 10 to 17 kHz): a 45 pF Miller capacitor with Rz at d2, and two capacitors
* from out to the output-side cascode's source n4 (11.2 and 42.0 pF, current-buffer style).
* Settling mode (port sm high, from the start-up's timer): the 42 pF capacitor moves from n4 to
* the diode-side cascode's source n3, whose current the mirror returns with the opposite sign,
* so it cancels itself and the 11.2 pF one: 14 pF, crossover 3.7 times higher. n3 and n4 sit
* within 1 mV of each other, so the move back leaves no charge step at vout; a dummy capacitor
* at n3 loads it as the buffer capacitors load n4, for the tail's supply path at the sf cold
* crossing. Design and attempts: docs/failures/settling-mode.md.
.subckt vintor_ea vdd vss inp inn out pbias sm stv
* tail: weak inversion (W/L 150) saturates within 80 mV at ss_cold; L 2 for its output
* conductance at the sf cold crossing (docs/failures/psrr-100k-sf-cold-tail.md); 8.2 uA at tt
xmt    tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=2 as=87 ad=87 ps=600.58 pd=600.58
xpair  tail inn inp p1 p2 vss vintor_pair
* pair cascodes: gate vcp one lvt drop under the tail, so the pair keeps about 0.2 V at every
* corner (design review, C1; docs/failures/stage1-cascode-bias-from-ground.md)
xmc1   d1 vcp p1 tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
xmc2   d2 vcp p2 tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
* mirror: two 256/1 lvt a side, deep weak inversion for the lowest VGS in the stack; the gate
* area sets the pole at d1 (docs/failures/psrr-100k-sf-cold-tail.md)
xm3    n3 d1 m3 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 as=74.24 ad=74.24 ps=512.58 pd=512.58
xm3b   n3 d1 m3 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 as=74.24 ad=74.24 ps=512.58 pd=512.58
xm4    n4 d1 m4 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 as=74.24 ad=74.24 ps=512.58 pd=512.58
xm4b   n4 d1 m4 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 as=74.24 ad=74.24 ps=512.58 pd=512.58
* degeneration, 0.05 V at 4.4 uA: gm*R about 2 cuts the mirror's noise current
xr3    m3 vss vss sky130_fd_pr__res_high_po w=1.41 l=46.5
xr4    m4 vss vss sky130_fd_pr__res_high_po w=1.41 l=46.5
* mirror cascodes, L 3 for their output resistance at 125 C
xm3c   d1 vcn n3 vss sky130_fd_pr__nfet_01v8 w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
xm4c   d2 vcn n4 vss sky130_fd_pr__nfet_01v8 w=48 l=3 as=13.92 ad=13.92 ps=96.58 pd=96.58
* cascode bias: 1.1 uA (0.5x the pbias diode) through two nfet diodes; vcn leaves the mirror
* 0.09 V (ff_hot) to 0.33 V (ss_cold); vcp from the tail through a weak lvt pfet diode
xmcp   vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 as=3.63 ad=3.63 ps=25.58 pd=25.58
xmcn   vcn vcn vnl vss sky130_fd_pr__nfet_01v8 w=160 l=1 as=46.4 ad=46.4 ps=320.58 pd=320.58
xmcl   vnl vnl vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmcd   vcp vcp tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmcs   vcp vnl vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* stage-2 sink: lvt, W/L 512 in weak inversion, its VGS within 25 mV of d1 (15 to 30 uA)
xm5    x5 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=512 l=1 as=148.48 ad=148.48 ps=1024.58 pd=1024.58
* sink limiter: off with out near 0 V, so the sink cannot hold Vout against the kick
xm5l   out out x5 vss sky130_fd_pr__nfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* anti-windup: while the supply is too low to regulate (a slow ramp) stage 1 pulls d2 to 0 V,
* and the Miller capacitors must then be recharged before the sink can stop vout: 58 to 69 mV of
* overshoot on 1 ms ramps (docs/failures/settling-mode.md). xmwc, 1/128 of the sink, against
* about 4 nA from xmwp, lets xmwi source into d2 only when d2 is about 0.1 V under its working level
xmwp   gaw pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmwc   gaw d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmwi   vdd gaw d2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* stage-2 source: 25.6x the pbias diode (47 uA at tt), cascoded in its own n-well for the supply
* rejection above the crossover (design review, E3; docs/supply-paths.md)
xm6    x6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=1 as=185.6 ad=185.6 ps=1280.58 pd=1280.58
xm6c   out pcas x6 x6 sky130_fd_pr__pfet_01v8 w=600 l=1 as=174 ad=174 ps=1200.58 pd=1200.58
* cascode gate pcas = pbias - 0.09 to 0.16 V: 0.5 Mohm from pbias, 0.2 to 0.3 uA from xmqs (1:5 of
* xmcl); hung from pbias so every operating-point search finds it
* (docs/failures/cascode-gate-convergence.md)
xrq1   pbias rq1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq2   rq1 rq2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq3   rq2 rq3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq4   rq3 rq4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrq5   rq4 pcas vss sky130_fd_pr__res_high_po w=0.35 l=100
xmqs   pcas vnl vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* pcas held to vdd above 64 kHz: 4.9 pF stacked MIM (docs/failures/cascode-gate-settling.md)
xcq1   pcas vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcq2   pcas vdd sky130_fd_pr__cap_mim_m3_2 w=35 l=35
* Miller capacitor, 45 pF, two stacked MIM layers (a MOS capacitor is in depletion at ss_cold);
* Rz about 8 kohm, above 1/gm5, puts the zero in the left half-plane
xrz    d2 cz vss sky130_fd_pr__res_high_po w=0.69 l=15.6
xcc1   cz out sky130_fd_pr__cap_mim_m3_1 w=105.3 l=105.3
xcc2   cz out sky130_fd_pr__cap_mim_m3_2 w=105.3 l=105.3
* buffer capacitor on n4, 11.2 pF: in the settling mode it matches the 42 pF one's path at high
* frequency, which holds the wide loop's gain margin (14 dB and more at 10 pF)
xcb1   n4 out sky130_fd_pr__cap_mim_m3_1 w=53 l=53
xcb2   n4 out sky130_fd_pr__cap_mim_m3_2 w=53 l=53
* switched capacitor, 42 pF: on n4 in the low-noise loop, on n3 in the settling mode
xcs1   xs out sky130_fd_pr__cap_mim_m3_1 w=102.5 l=102.5
xcs2   xs out sky130_fd_pr__cap_mim_m3_2 w=102.5 l=102.5
xsn    xs smb n4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsw    xs sm n3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* dummy on n3, 19.5 pF: at 100 kHz the tail's common-mode current reaches d1 as it reaches d2
xcd1   n3 vss sky130_fd_pr__cap_mim_m3_1 w=69.8 l=69.8
xcd2   n3 vss sky130_fd_pr__cap_mim_m3_2 w=69.8 l=69.8
* stage 1's current, sensed for the settling mode: a 1/128 copy of the tail (xmrt) into a copy
* of the pair at its current density (xmrp, gate on inp), so it starves where the tail starves;
* against 0.78 of its current from xmrf, stv goes high when stage 1 has less: then the start-up
* holds the mode off, whose loop has under 35 deg of margin with the tail starved (supply under
* 1.45 V on a slow ramp; docs/failures/settling-mode.md)
xmrt   rs pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9.36 l=8 as=2.71 ad=2.71 ps=19.3 pd=19.3
xmrp   rd inp rs rs sky130_fd_pr__pfet_01v8_lvt w=11 l=5 as=3.19 ad=3.19 ps=22.58 pd=22.58
xmrd   rd rd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmrm   stv rd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmrf   stv pbias vdd vdd sky130_fd_pr__pfet_01v8 w=7.32 l=8 as=2.12 ad=2.12 ps=15.22 pd=15.22
* smb = not sm, for the n4 switch
xsbp   smb sm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xsbn   smb sm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* estimated wire loads (undrawn; the pair's own are in its extracted layout)
cwtail tail vss 50f
cwd2   d2   vss 40f
cwd1   d1   vss 40f
cwout  out  vss 80f
cwn3   n3   vss 40f
cwn4   n4   vss 40f
cwsm   sm   vss 10f
cwgaw  gaw  vss 5f
.ends vintor_ea
