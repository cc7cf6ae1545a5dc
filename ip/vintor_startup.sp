* vintor_startup: bleed and kick, and the settling mode's timer.
* Two senses on vout hold the kick on (k high) until vout is past both levels: two lvt gate drops
* for the cold corners, four standard nfets near their zero-TC bias for 125 C. The release (k
* falling) sits at 0.959 to 0.987 V at the five corners (hold bench). While on, the kick sinks a
* resistor-set bias current from pbias (tail and stage-2 source on, the source capped at 24
* times it) and pushes one into node a (a above b, so the pair steers vout up whatever its
* offset); nothing goes into vout itself. Once released the cell draws 0.6 to 1.2 uA and leaves
* at most 0.05 nA in a and 0.08 nA in vout and pbias (rows startup_off_a, startup_off_vp).
* The timer: k resets a kit RC while the kick is on; sm = k NOR tc is high, the amplifier's
* settling mode, from the release until tc crosses the NOR's threshold, 26 to 79 us later.
* History: docs/failures/startup-*.md, docs/failures/release-window-at-crossings.md,
* docs/failures/settling-mode.md.
.subckt vintor_startup vdd vss vout a pbias sm stv
* sense 1: two lvt gate drops in deep weak inversion (0.956 V at ss_cold) on a bleed of four
* long pfets in series (docs/failures/release-window-at-crossings.md)
xmb1  kb1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmb2  kb2 vss kb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmb3  kb3 vss kb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmb4  k1  vss kb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xms1  k1  vout ks  vss sky130_fd_pr__nfet_01v8_lvt w=14.5 l=1 as=4.21 ad=4.21 ps=29.58 pd=29.58
xms2  ks  ks   vss vss sky130_fd_pr__nfet_01v8_lvt w=14.5 l=1 as=4.21 ad=4.21 ps=29.58 pd=29.58
* sense 2: four standard nfets (W/L 1/43 in all) near their zero-TC bias on a kit-resistor bleed
* of about 3.0 Mohm, whose current moves 30% over the supply range (a pfet bleed's, 3.3 times)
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
* k = k1 OR k2, kn = not k. Sense 1's inverter (lvt pfet) switches near half the supply; sense
* 2's (strong nfet, weak pfet) near 0.5 V, where its square-law sense outweighs its bleed at the
* lowest working vout (docs/failures/startup-release-logic-threshold.md)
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
* kick bias, on with the kick: about 560 kohm of kit resistor into an nfet diode, (vdd - VGS)/R;
* the switch is a standard-Vt pfet (lvt leaked at ff_hot: docs/failures/startup-switch-leakage-ff-hot.md)
xmsk  rk0 kn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrk1  rk0 rk1 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrk2  rk1 rk2 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrk3  rk2 rk3 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrk4  rk3 rk4 vss sky130_fd_pr__res_high_po w=0.35 l=120
xrk5  rk4 nk  vss sky130_fd_pr__res_high_po w=0.35 l=120
xmnk  nk  nk  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmnr  nk  kn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* kick into pbias, 1.5 times the kick bias: at 5/2 the cascode bias collapsed at 125 C and vout
* parked (docs/failures/startup-kick-into-pbias-false-state.md)
xmkp  pbias nk vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58
* kick into node a, three times the kick bias through a pfet mirror held off by xmpr; not fed
* from pbias, which would close a loop through the core and the bias
xmna  pa  nk  vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpa  pa  pa  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmpr  pa  k   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmka  a   pa  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
* settling-mode timer: 20 x (w 0.35, l 170), about 3.2 Mohm, into 19.6 pF of stacked MIM;
* reset to 0 V while the kick is on (k) and while stage 1 is short of current (stv, from vintor_ea)
xrt1  vdd rt1 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt2  rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt3  rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt4  rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt5  rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt6  rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt7  rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt8  rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt9  rt8 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt10 rt9 rt10 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt11 rt10 rt11 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt12 rt11 rt12 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt13 rt12 rt13 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt14 rt13 rt14 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt15 rt14 rt15 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt16 rt15 rt16 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt17 rt16 rt17 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt18 rt17 rt18 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt19 rt18 rt19 vss sky130_fd_pr__res_high_po w=0.35 l=170
xrt20 rt19 tc vss sky130_fd_pr__res_high_po w=0.35 l=170
xct1  tc vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xct2  tc vss sky130_fd_pr__cap_mim_m3_2 w=70 l=70
xmtr  tc k   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmts  tc stv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* sm = NOR(k, tc, stv); the long nfet on tc and the wide series pfets put tc's threshold high,
* toward vdd - |Vtp|: the mode lasts 0.4 to 1.3 RC once stage 1 has its current
xmop1 so1 k   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmop3 so2 stv so1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmop2 sm  tc  so2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmon1 sm  k   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmon3 sm  stv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmon2 sm  tc  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
* estimated wire loads (undrawn)
cwk1  k1  vss 10f
cwk2  k2  vss 10f
cwkn  kn  vss 10f
cwk   k   vss 5f
cwnk  nk  vss 10f
cwpa  pa  vss 5f
cwtc  tc  vss 5f
.ends vintor_startup
