# The oscillator gain bench that tests/test_model.py runs (the model's band curve against settled sections at typ).
# No row judges it, so it stays out of signoff/grelock.toml and the sign-off never runs it.
include = "signoff/grelock.toml"

[[bench]]
name = "kvco"
deck = "benches/kvco.sp"
cell = ["vco"]
