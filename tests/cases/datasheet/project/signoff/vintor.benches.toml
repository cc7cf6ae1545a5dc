# The decks of the datasheet's test configuration.
[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "trimsw"
deck = "benches/trimsw.sp"
