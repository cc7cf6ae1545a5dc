* vintor_startup: bleed and kick, with every kick current set by a resistor bias, not by vdd.
* Two senses hold the kick on (k high, kn low) until vout is past both of their levels. Sense 1,
* two lvt gate drops, holds the window's floor at the cold corners; sense 2, standard nfets near
* their zero-TC bias, holds the level up at 125 C, where two gate drops let go at 0.52 to 0.75 V
* and leave the loop (crossover 15.5 kHz at ss_hot with a 60 pF Miller capacitor, loop bench) a
* step of 0.5 to 0.7 V to settle.
* Release where k falls (hold bench, schematic): 0.959 to 0.987 V at the five corners, 0.901 to
* 1.045 V at the crossings' five cases of signoff/vintor_cross.toml.
* While the kick is on it sinks a bias current from pbias (tail and stage-2 source on, the
* source capped at 24 times it) and pushes a bias current into node a (a above b, so the pair
* steers vout up whatever the sign of its offset); it pushes nothing into vout itself. Both come
* from one kick bias, a kit resistor into an nfet diode, switched with the kick. Peaks on a 1 us
* ramp (startup deck, scratch runs, schematic, the five corners): 2.2 to 6.3 uA out of pbias
* (the highest at ff_cold), 3.0 to 6.0 uA into a, stage-2 source 73 to 127 uA (the first
* circuit's vdd-gated kick at tt, ss_hot, ff_cold and ff_hot: 83 to 189 uA into vout, 57 to
* 127 uA into a, source up to 250 uA at ff_cold). The push into a lasts until the kick lets go:
* at -40 C the core's own a - b is 0.56 mV at vout = 0.65 V and 30 mV only from 0.80 V (the core
* with vout forced, ss_cold, scratch run), so an earlier stop at the cold corners leaves the pair
* unsteered (docs/failures/startup-a-push-stop-cold.md). Neither bleed is switched
* (docs/failures/startup-switched-bleed-operating-point.md): once released the cell draws
* 0.57 to 1.23 uA, 0.83 uA at tt (the cell alone at the corners and crossings, vout at 1.117 V,
* scratch runs), and puts 0.05 nA at most into a and 0.08 nA into vout and pbias (startup bench, ff_hot,
* rows startup_off_a and startup_off_vp).
.subckt vintor_startup vdd vss vout a pbias
* sense 1: two lvt gate drops in deep weak inversion (0.956 V at ss_cold, 1.048 V at the highest
* cold crossing, 0.52 to 0.74 V at 125 C; the cell alone, vout ramped). Its bleed, four long pfets
* in series, is half the first circuit's (0.36 to 1.19 uA there), and the lvt pair half as wide
* (W/L = 14.5 instead of 29), which keeps the levels (docs/failures/release-window-at-crossings.md)
xmb1  kb1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmb2  kb2 vss kb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmb3  kb3 vss kb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmb4  k1  vss kb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms1  k1  vout ks  vss sky130_fd_pr__nfet_01v8_lvt w=14.5 l=1 as=4.21 ad=4.21 ps=29.58 pd=29.58
xms2  ks  ks   vss vss sky130_fd_pr__nfet_01v8_lvt w=14.5 l=1 as=4.21 ad=4.21 ps=29.58 pd=29.58
* sense 2: four standard nfets in series (W/L = 1/43 in all) near their zero-TC bias, so that the
* level barely follows temperature, on a kit-resistor bleed, 19 x (w 0.35, l 170), about
* 3.0 Mohm from vdd: (vdd - k2)/R moves about 30% over the supply range, where a pfet bleed's
* current moves 3.3 times over the corners and the level of a strong-inversion sense with it
xrb1  vdd  rb1  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb2  rb1  rb2  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb3  rb2  rb3  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb4  rb3  rb4  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb5  rb4  rb5  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb6  rb5  rb6  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb7  rb6  rb7  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb8  rb7  rb8  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb9  rb8  rb9  vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb10 rb9  rb10 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrb19 rb18 k2   vss sky130_fd_pr__res_high_po w=0.35 l=170
xms3a k2   vout ks31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms3b ks31 vout ks32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms3c ks32 vout ks33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms3d ks33 vout vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* k = k1 OR k2, kn = not k. Sense 1 drives an inverter with an lvt pfet, which switches near
* half the supply; sense 2 one with a strong nfet and a weak pfet, which switches near 0.5 V:
* at vout = 1.117 V, the lowest working vout and only 70 mV above the highest release, a
* square-law sense barely outweighs its bleed and held k2 at 0.41 to 0.61 V (the cell alone,
* scratch runs), where an inverter switching at half the supply conducted up to 0.84 uA
* (docs/failures/startup-release-logic-threshold.md)
xmi1p k1n k1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xmi1n k1n k1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmi2p k2n k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmi2n k2n k2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmg1p k   k1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmg2p k   k2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmg1n k   k1n kg  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmg2n kg  k2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmkip kn  k  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmkin kn  k  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* kick bias, on while the kick is on: a kit resistor, 5 x (w 0.35, l 120), about 560 kohm, into
* an nfet diode, I = (vdd - VGS)/R. The switch is a standard-Vt pfet at vdd: lvt switches leaked
* 0.1 to 0.24 uA at ff_hot once released (docs/failures/startup-switch-leakage-ff-hot.md)
xmsk  rk0 kn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrk1  rk0 rk1 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrk2  rk1 rk2 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrk3  rk2 rk3 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrk4  rk3 rk4 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrk5  rk4 nk  vss sky130_fd_pr__res_high_po w=0.35 l=120
xmnk  nk  nk  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmnr  nk  kn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* kick into pbias: 1.5 times the kick bias, which caps the stage-2 source at 24 times it. At 5/2
* (5.7 uA at sf, 125 C, 1.98 V) the stage-1 cascode bias collapsed and vout parked at 0.82 V
* with the kick on, at 6/2 also at ff_hot and at ff with high R, 125 C (startup deck, scratch
* runs; docs/failures/startup-kick-into-pbias-false-state.md)
xmkp  pbias nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
* kick into node a: three times the kick bias through a pfet mirror, its gate node held at vdd
* by xmpr while the kick is off. It is not a mirror of the pbias diode: fed from pbias, the push
* into a closed a loop through the core and the bias (more pbias current, more push, higher
* vout, more pbias current). Off, the mirror leaks 0.05 nA at most into a (the cell alone)
xmna  pa  nk  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpa  pa  pa  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpr  pa  k   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmka  a   pa  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* estimated wire loads (undrawn)
cwk1  k1  vss 10f
cwk2  k2  vss 10f
cwkn  kn  vss 10f
cwk   k   vss 5f
cwnk  nk  vss 10f
cwpa  pa  vss 5f
.ends vintor_startup
