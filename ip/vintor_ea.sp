* vintor_ea: two-stage Miller error amplifier of the Kuijk core.
* Stage 1: pfet_01v8_lvt pair (vintor_pair) into an nfet mirror. inp (node a) drives the
* output-side gate g2 and inn (node b) the diode-side gate g1, so that stage 1 inverts inp and
* the nfet common-source stage 2 turns it back: out rises with inp - inn.
* Stage 2: nfet common source sinking, pfet source (from pbias) feeding vout, the legs, the
* load and Rb. Miller Cc is MIM (a MOS cap sits in depletion at ss_cold); Rz is a kit resistor.
* Currents at tt (psrr bench's operating point): tail 9.8 uA (5x the pbias diode), stage-2
* source 47 uA (24x), sink 22 uA, cascode bias 1.1 uA.
.subckt vintor_ea vdd vss inp inn out pbias
* tail: weak inversion (W/L = 125 at about 10 uA) so it saturates within about 80 mV at ss_cold,
* where the pair's source sits at 1.5 V on a 1.62 V supply
xmt    tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=125 l=1 as=36.25 ad=36.25 ps=250.58 pd=250.58
xpair  tail inn inp p1 p2 vintor_pair
* pair cascodes (lvt, wells at the tail): the pair's drains sit at vcp + Vsg, 0.2 to 0.3 V under
* the tail, and the cascodes lift stage 1's output resistance; with the nfet cascodes stage 1
* gives about 77 dB at tt. vcp runs from about 0.29 V (ff_hot) to 0.48 V (ss_cold). At ff_hot
* these cascodes have 0.09 V, under their Vdsat, and stage 1 falls to about 37 dB.
xmc1   d1 vcp p1 tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
xmc2   d2 vcp p2 tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 as=8.7 ad=8.7 ps=60.58 pd=60.58
* nfet mirror, low-voltage cascode with degenerated lvt devices. The mirror devices run in
* weak inversion (W/L = 8, low VGS: d1 stays near 0.5 V at 125 C, where the input common mode
* is 0.56 V) over 18 kohm each (0.1 V at 5.5 uA): gm*R of about 3 cuts their noise current by
* about 10 in power, so that the mirror adds far less than the pair; the large gate area
* (512 um^2 each) keeps their flicker low. The cascodes lift the output resistance at d2;
* d1 = VGS(M3) + 0.1 V, and the stage-2 sink holds d2 within about 20 mV of it.
xm3    n3 d1 m3 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 as=18.56 ad=18.56 ps=128.58 pd=128.58
xm4    n4 d1 m4 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=8 as=18.56 ad=18.56 ps=128.58 pd=128.58
xr3    m3 vss vss sky130_fd_pr__res_high_po w=1 l=55
xr4    m4 vss vss sky130_fd_pr__res_high_po w=1 l=55
xm3c   d1 vcn n3 vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm4c   d2 vcn n4 vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* cascode bias: about 1.1 uA from pbias through two diodes in series. The lower one (lvt, wide)
* gives vcp, one lvt gate drop in weak inversion (0.29 to 0.48 V); the upper one adds an nfet VGS
* for vcn, which leaves M3 and M4 a Vds of 0.15 to 0.3 V under the nfet cascodes.
xmcp   vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 as=3.63 ad=3.63 ps=25.58 pd=25.58
xmcn   vcn vcn vcp vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmcl   vcp vcp vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
* stage 2 sink: W/L = 32 near weak inversion for gm (stage 2 drives about 26 kohm of load, legs
* and Rb); at its 14 to 28 uA its VGS sits within tens of mV of d1, a systematic offset of tens
* of uV after stage 1's gain
xm5    x5 d2 vss vss sky130_fd_pr__nfet_01v8 w=128 l=4 as=37.12 ad=37.12 ps=256.58 pd=256.58
* sink limiter: an nfet diode from out into M5's drain. At Vout = 1.22 V it drops one VGS and
* leaves M5 0.7 V; with out near 0 V it is off, so that the sink cannot hold Vout down against
* the start-up's kick while stage 1 is out of its range (no false state at power-up)
xm5l   out out x5 vss sky130_fd_pr__nfet_01v8 w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* stage 2 source: 24x the pbias diode (vintor_bias), weak inversion, Vsd 0.4 V at ss_cold;
* it covers the load (12 uA), the legs (12 uA), Rb (2 uA) and the sink (14 uA at ss_hot)
xm6    out pbias vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 as=174 ad=174 ps=1200.58 pd=1200.58
* Miller compensation: Cc = 2 x 3.75 pF MIM (crossover 110 to 250 kHz with beta- - beta+ = 0.11),
* top plate (c0) on the zero resistor's side; Rz about 8 kohm, above 1/gm5, puts the zero in the LHP
xrz    d2 cz vss sky130_fd_pr__res_high_po w=1 l=23
xcc1   cz out sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xcc2   cz out sky130_fd_pr__cap_mim_m3_1 w=43 l=43
* estimated wire loads (undrawn)
cwtail tail vss 50f
cwd2   d2   vss 40f
cwd1   d1   vss 40f
cwout  out  vss 80f
.ends vintor_ea
