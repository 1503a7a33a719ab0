include = "signoff/demo.limits.toml"

[[bench]]
name = "amp"
deck = "benches/amp.sp"
post = "python3 benches/amp_post.py"

[[bench]]
name = "step"
command = "python3 benches/step.py"
cell = ["core"]

[[bench]]
name = "sndr"
command = "python3 benches/sndr.py"
cell = ["core"]

[[spec]]
name = "settle"
about = "Step settling"
figure = "step.settle_us"
max = 10
unit = "us"
at = { vin = [-0.1, 0.1] }

[[spec]]
name = "settle_mismatch"
about = "Step settling with mismatch"
figure = "step.settle_us"
max = 10
unit = "us"
samples = 2
at = { vin = 0.1 }
