* vintor_pnp: the Kuijk core's diodes. Q1 (1 unit, node a) and Q2 (8 units, node e2), arranged
* as a 3x3 common centroid with Q1 in the centre and a ring of 16 dummies around it (5x5).
* Unit: sky130_fd_pr__pnp_05v5_W3p40L3p40. Its knee (IKF 0.39 mA) keeps Q1 clean at 7.3 uA,
* and its Is mismatch is 0.13 of the small unit's; its base-current flicker is the largest noise
* term and is budgeted (architecture, Budgets). Every unit is its own instance, so that each
* takes its own mismatch draw. Ports: c b e of the kit device; base and collector at vss.
* The block is drawn (layout/core.py): its wire loads come from the extracted layout.
.subckt vintor_pnp a e2 vss
* Q1: one unit at I1 = 7.3 uA at tt (centre of the 3x3)
xq1    vss vss a  sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q2: eight units at I2/8 = 0.46 uA each (the 3x3 around Q1)
xq2_1  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8  vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
* dummy ring: 16 units, emitter, base and collector at vss
xqd1   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd2   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd3   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd4   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd5   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd6   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd7   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd8   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd9   vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd10  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd11  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd12  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd13  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd14  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd15  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
xqd16  vss vss vss sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends vintor_pnp
