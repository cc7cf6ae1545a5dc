* vintor_bias: the amplifier's bias, taken from the regulated Vout to keep it off the supply
* (PSRR). Rb from vout into an nfet diode, mirrored by a low-voltage cascode mirror into the pfet
* diode (25/1) that sets pbias for vintor_ea's tail (300/2, about 4x the diode's current: 8.2 uA
* at tt), stage-2 source (640/1, 25.6x, cascoded) and cascode bias (12.5/1, 0.5x).
* IRb = (vout - VGS)/Rb, about 1.9 uA at tt; the start-up, pulling pbias, leaves the zero state.
* Above the loop's crossover the stage-2 source's gate sees pbias against vdd, so pbias must
* follow vdd (design review, E3): hence the cascode mirror, the MIM to vdd and pbias's wire over
* vdd. The bias cell's path: 58.7 dB at 100 kHz and 41.5 dB at 1 MHz at tt, code 16 (psrr_paths
* bench). History: docs/failures/bias-cell-supply-path.md, docs/supply-paths.md.
.subckt vintor_bias vdd vss vout pbias
* Rb: 10 x (w 0.35, l 38.6), about 394 kohm at 27 C; w 0.35 um, the kit's narrowest drawn width,
* as Rb needs no matching. rb5, half of Rb above the diode, is the cascodes' gate: about 0.35 V
* above nbt at tt
xrb1  vout rb1  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb2  rb1  rb2  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb3  rb2  rb3  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb4  rb3  rb4  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb5  rb4  rb5  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb6  rb5  rb6  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb7  rb6  rb7  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb8  rb7  rb8  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb9  rb8  rb9  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb10 rb9  nbt  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
* diode and mirror: lvt, W/L 5, so that VGS and with it the hold level v* (about 1.2 VGS plus the
* legs' share) stay low: the start-up's release must sit above v* at 125 C and below 1.05 V at
* -40 C (docs/failures/startup-hold-level-at-125c.md).
* xmnbc, xmnc (gates at rb5): nbd and nm held at the same 0.30 to 0.40 V (ss_cold to ff_hot), so
* that xmnb and xmnm match, and pbias's swing kept off xmnm (xmnc's Vds 0.17 V at ss_cold, code 31)
xmnbc nbt rb5 nbd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmnb  nbd nbt vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* xmnm at 9.4:10: the pbias diode also carries the stage-2 cascode gate's 0.23 uA, and the tail
* must carry no more than the plain mirror gave it at the sf cold crossing, where its Vsd is the
* plan's 0.08 V (docs/failures/tail-headroom-bias-ratio.md)
xmnm  nm nbt vss vss sky130_fd_pr__nfet_01v8_lvt w=9.4 l=2 as=2.73 ad=2.73 ps=19.38 pd=19.38
xmnc  pbias rb5 nm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* pbias diode: the unit of the stage-2 source and the cascode bias (same L; the tail at twice
* the L); Vsg 0.83 V (hot) to 1.12 V (ss_cold)
xmpb  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 as=7.25 ad=7.25 ps=50.58 pd=50.58
* pbias held to vdd above the diode's own bandwidth (gm about 38 uS): 5 pF of MIM (2,500 um^2),
* top plate (c0) on pbias, bottom plate on vdd (sizes tried: docs/failures/bias-cell-supply-path.md)
xcpb  pbias vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* estimated wire loads (undrawn); pbias is routed over vdd, never over vss (architecture, Output
* at its edges), so its own wire load is to vdd
cwnb  nbt   vss 20f
cwnd  nbd   vss 10f
cwnm  nm    vss 10f
cwpb  pbias vdd 60f
.ends vintor_bias
