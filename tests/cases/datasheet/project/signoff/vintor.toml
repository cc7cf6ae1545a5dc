include = ["signoff/vintor.limits.toml", "signoff/vintor.benches.toml"]

[[bench]]
name = "tc"
command = "python3 benches/tc.py"
cell = ["vintor_pnp", "vintor_res", "vintor_pair", "vintor_bias"]

[[spec]]
name = "trimsw_ron"
figure = "trimsw.ron_frac_max"
max = 0.05
unit = "ratio"
about = "Largest trim-switch Ron over the resistance of the segment it shorts, switches on"
