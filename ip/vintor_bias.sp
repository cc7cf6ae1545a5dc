* vintor_bias: the amplifier's bias from Vout. Rb (res_high_po) from vout into an nfet diode,
* mirrored into the pfet diode (25/1) that sets pbias for the tail (300/2, about 4x the diode's
* current: 8.2 uA at tt), the stage-2 source (640/1, 25.6x, cascoded) and the cascode bias (12.5/1,
* 0.5x) in vintor_ea.
* IRb = (vout - VGS)/Rb, about 1.9 uA at tt. Taking the bias from the regulated Vout keeps it off
* the supply (PSRR); its zero state is left by the start-up, which pulls pbias.
* Supply rejection (design review of the drawn core and the whole circuit, E3): above the loop's
* crossover the stage-2 source's gate sees whatever pbias does against vdd, so pbias must follow
* vdd. Its diode follows it only as well as the current it is fed stays put: with a plain nfet
* mirror the mirror's output conductance let that current follow vdd, and pbias carried about
* 1% of a supply step into the pfets' Vsg, which alone gave 38.6 dB at 100 kHz at tt and 35.4 dB
* at ss_hot (psrr_paths bench, the bias cell's path, schematic; docs/supply-paths.md). The mirror
* is now a low-voltage cascode mirror, pbias is held to vdd by a MIM capacitor, and pbias is
* routed over vdd: the bias cell's path gives 55.8 dB at 100 kHz and 42.9 dB at 1 MHz at tt,
* 50.9 and 38.9 dB at ss_hot (code 16, same bench).
.subckt vintor_bias vdd vss vout pbias
* Rb: 10 x (w 0.35, l 38.6) in series, about 394 kohm at 27 C (w 0.35 um: the kit's narrowest
* drawn width, as Rb needs no matching). rb5, half of Rb above the diode, is the cascodes' gate:
* about 0.35 V above nbt at tt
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
* nfet diode and mirror: lvt and wide (W/L = 5) so that VGS stays low, and the hold level v*
* (about 1.2 VGS plus the legs' share) with it: the start-up's release must sit above v* at
* 125 C and below 1.05 V at -40 C. A low-voltage cascode mirror: xmnbc and xmnc, gates at rb5,
* hold the drains of the diode xmnb (nbd) and of the mirror xmnm (nm) at the same 0.30 to 0.40 V
* (psrr deck's operating point, ss_cold to ff_hot), so the two match, and xmnc keeps pbias's
* swing off xmnm: the current into the pbias diode no longer follows vdd (xmnc's Vds 0.17 V at
* ss_cold, code 31, 0.48 V at tt). The mirror is 9.4:10: the stage-2 source's cascode gate in
* vintor_ea takes 0.23 uA more through the pbias diode (2.04 uA there at tt, 1.81 uA from
* xmnm), and the tail must not carry more than the first circuit did at the sf cold crossing,
* where its Vsd is the plan's 0.08 V (loop bench: 0.081 V; at 10.3:10 it read 0.077 V:
* docs/failures/tail-headroom-bias-ratio.md)
xmnbc nbt rb5 nbd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmnb  nbd nbt vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmnm  nm nbt vss vss sky130_fd_pr__nfet_01v8_lvt w=9.4 l=2 as=2.73 ad=2.73 ps=19.38 pd=19.38
xmnc  pbias rb5 nm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* pbias diode: the unit of the stage-2 source (w 640, 25.6x) and the cascode bias (w 12.5,
* 0.5x), same L; the tail (300/2) takes about 4x at twice the L; Vsg 0.83 V (hot) to 1.12 V (ss_cold)
xmpb  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 as=7.25 ad=7.25 ps=50.58 pd=50.58
* pbias held to vdd above the diode's own bandwidth (gm about 38 uS): 5 pF of MIM, top plate
* (c0) on pbias, bottom plate on vdd. With the cascode mirror and the wire loads still to vss,
* the bias cell's path at 1 MHz at ss_hot, code 31, read 25.3 dB with no capacitor, 31.1 dB with
* 5 pF and 39.8 dB with 20 pF (psrr_paths bench on scratch copies, before the stage-2 cascode);
* 5 pF (2,500 um^2 of the macro) with the wire over vdd (below) gave 35.6 dB
xcpb  pbias vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* estimated wire loads (undrawn); pbias is routed over vdd, never over vss (architecture,
* Output at its edges), so its own wire load is to vdd: with it to vss the bias cell's path at
* ss_hot, code 31, read 43.6 dB at 100 kHz and 31.1 dB at 1 MHz, over vdd 48.0 and 35.6 dB
* (psrr_paths bench, before the stage-2 cascode)
cwnb  nbt   vss 20f
cwnd  nbd   vss 10f
cwnm  nm    vss 10f
cwpb  pbias vdd 60f
.ends vintor_bias
