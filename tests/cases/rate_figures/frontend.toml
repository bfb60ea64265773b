# signoff/frontend.toml cut down to three corners and the rate bench
name = "frontend-$variant"

[vars]
variant = "beam_loss"
top = "integrator"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 27
res = "bcs"
cap = "bcs"

[[bench]]
name = "rate"
cell = "integrator"
command = ".venv/bin/python benches/rate.py build/$variant/benches/rate.sp"
