* vintor_bias: the amplifier's bias from Vout. Rb (res_high_po) from vout into an nfet diode,
* mirrored 1:1 into the pfet diode (25/1) that sets pbias for the tail (125/1, 5x), the stage-2
* source (600/1, 24x) and the cascode bias (12.5/1, 0.5x) in vintor_ea.
* IRb = (vout - VGS)/Rb, about 2 uA at tt. Taking the bias from the regulated Vout keeps it off
* the supply (PSRR); its zero state is left by the start-up, which pulls pbias.
.subckt vintor_bias vdd vss vout pbias
* Rb: 10 x (w 0.35, l 38.6) in series, about 394 kohm at 27 C (w 0.35 um: the kit's narrowest
* drawn width, as Rb needs no matching)
xrb1  vout rb1  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb2  rb1  rb2  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb3  rb2  rb3  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb4  rb3  rb4  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb5  rb4  rb5  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb6  rb5  rb6  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb7  rb6  rb7  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb8  rb7  rb8  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb9  rb8  rb9  vss sky130_fd_pr__res_high_po w=0.35 l=38.6
xrb10 rb9  nb   vss sky130_fd_pr__res_high_po w=0.35 l=38.6
* nfet diode and mirror: lvt and wide (W/L = 5) so that VGS stays low, and the hold level v*
* (about 1.2 VGS plus the legs' share) with it: the start-up's release must sit above v* at
* 125 C and below 1.05 V at -40 C
xmnb  nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmnm  pbias nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* pbias diode: the unit of the tail (w 125, 5x), the stage-2 source (w 600, 24x) and the
* cascode bias (w 12.5, 0.5x), same L
xmpb  pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 as=7.25 ad=7.25 ps=50.58 pd=50.58
* estimated wire loads (undrawn)
cwnb  nb    vss 20f
cwpb  pbias vss 60f
.ends vintor_bias
