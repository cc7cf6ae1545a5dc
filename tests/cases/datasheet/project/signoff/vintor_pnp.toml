kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "pnp_match"
figure = "pnp_match.dveb_ratio"
min = 1.000
max = 1.035
unit = "ratio"
about = "dVEB of Q2 against Q1 over VT ln 16"
