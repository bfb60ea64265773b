# signoff/frontend.toml cut down to the benches whose runs the measured sheet reads
include = "signoff/frontend.limits.toml"
name = "frontend-$variant"

[vars]
variant = "beam_loss"
top = "integrator"

[[cell]]
name = "integrator"
ports = "VDD VSS IBIAS IN OUT CAL_OUT VCM VREFL VREFH RST INJ_TIE INJ_DUMP INJ_CAL INJ_HIGH"

[[bench]]
name = "ac"
deck = "build/$variant/benches/ac.sp"

[[bench]]
name = "dc"
deck = "build/$variant/benches/dc.sp"

[[bench]]
name = "loop"
cell = "integrator"
command = "python3 benches/loop.py build/$variant/benches/loop.sp"

[[bench]]
name = "leak"
deck = "build/$variant/benches/leak.sp"
