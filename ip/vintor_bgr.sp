* vintor_bgr: Vintor top level, a low-noise Kuijk bandgap reference.
* The error amplifier's output is vout and drives both diode-resistor legs directly, with no
* mirror: leg 1 vout-R1-a-Q1, leg 2 vout-R2-b-R3-e2-Q2 (Q2 = 8 units). The amplifier forces
* a = b, so Vout = VEB1 + (R2/R3) VT ln(8 R2/R1), with I1 = 2*I2 (noise gain about 9).
* Ports: vdd vss vout trim4 trim3 trim2 trim1 trim0. Leaf cells are supplied by the deck or by
* signoff; decks .include this file and vintor_ea.sp. Wire loads between blocks are estimates (undrawn).
.subckt vintor_bgr vdd vss vout trim4 trim3 trim2 trim1 trim0
xpnp  a e2 vss vintor_pnp
xres  vout a b e2 s0 s1 s2 s3 s4 vss vintor_res
xea   vdd vss a b vout pbias sm stv vintor_ea
xbias vdd vss vout pbias vintor_bias
xsu   vdd vss vout a pbias sm stv vintor_startup
xsw   vdd vss vout s0 s1 s2 s3 s4 trim4 trim3 trim2 trim1 trim0 vintor_trimsw
* estimated wire loads between blocks
cwvout vout vss 150f
cwa    a    vss 30f
cwb    b    vss 30f
cwpb   pbias vss 80f
.ends vintor_bgr
