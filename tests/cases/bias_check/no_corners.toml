kit = "ihp-sg13g2"

[[bench]]
name = "bias"
deck = "benches/bias.sp"
