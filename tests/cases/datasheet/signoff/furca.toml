include = "signoff/furca.limits.toml"

[[bench]]
name = "wake"
deck = "benches/wake.sp"

[[spec]]
name = "vcm_ripple"
figure = "wake.vcm_ripple_mv"
max = 2
unit = "mV"
about = "peak-to-peak ripple of the divider's vcm tap while converting"
