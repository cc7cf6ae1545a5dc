* pnp: the diode block alone (vintor_pnp), with the small unit beside it for comparison (design
* review, R6), at the plan's leg currents: Q1 takes I1 = 8 uA at node a, Q2 (8 units) I2 = 4 uA
* at e2; the same currents drive one W0p68L0p68 unit and eight of them. Prints, per unit type:
* VEB1 and dVEB at 27 C, the bow of dVEB(T) from the straight line through its -40 and 125 C
* values (mV), and the rms noise at node a from 10 Hz to 100 kHz (.noise, uVrms).
vss vss 0 0
xdut a e2 vss vintor_pnp
i1 vss a dc 8u ac 1
i2 vss e2 dc 4u
xs1 vss vss as sky130_fd_pr__pnp_05v5_W0p68L0p68
xs2_1 vss vss e2s sky130_fd_pr__pnp_05v5_W0p68L0p68
xs2_2 vss vss e2s sky130_fd_pr__pnp_05v5_W0p68L0p68
xs2_3 vss vss e2s sky130_fd_pr__pnp_05v5_W0p68L0p68
xs2_4 vss vss e2s sky130_fd_pr__pnp_05v5_W0p68L0p68
xs2_5 vss vss e2s sky130_fd_pr__pnp_05v5_W0p68L0p68
xs2_6 vss vss e2s sky130_fd_pr__pnp_05v5_W0p68L0p68
xs2_7 vss vss e2s sky130_fd_pr__pnp_05v5_W0p68L0p68
xs2_8 vss vss e2s sky130_fd_pr__pnp_05v5_W0p68L0p68
i1s vss as dc 8u ac 1
i2s vss e2s dc 4u
.control
set num_threads=1
op
let veb1 = v(a)
let dveb = (v(a) - v(e2))*1e3
let veb1s = v(as)
let dvebs = (v(as) - v(e2s))*1e3
echo "veb1_w3p40_v = $&veb1"
echo "dveb_w3p40_mv = $&dveb"
echo "veb1_w0p68_v = $&veb1s"
echo "dveb_w0p68_mv = $&dvebs"
dc temp -40 125 5
let d = (v(a) - v(e2))*1e3
let ds = (v(as) - v(e2s))*1e3
let n = length(d) - 1
let tsw = -40 + 5*vector(length(d))
let line = d[0] + (d[n] - d[0])*(tsw + 40)/165
let lines = ds[0] + (ds[n] - ds[0])*(tsw + 40)/165
let bow = maximum(abs(d - line))
let bows = maximum(abs(ds - lines))
echo "dveb_bow_w3p40_mv = $&bow"
echo "dveb_bow_w0p68_mv = $&bows"
noise v(a) i1 dec 20 10 100k
setplot noise2
let vn = onoise_total*1e6
echo "vn_a_w3p40_uvrms = $&vn"
noise v(as) i1s dec 20 10 100k
setplot noise4
let vns = onoise_total*1e6
echo "vn_a_w0p68_uvrms = $&vns"
.endc
.end
