# ------------------------------------------------------------------------------
# siapush.toml   synthetic configuration for the datasheet tests
# ------------------------------------------------------------------------------
include = "signoff/siapush.limits.toml"

[library]
cells     = ["vco_core", "core_control", "peak_detector", "strongarm"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name       = "vco_core"
layout     = "build/layout/vco_core.gds"
extracted  = "build/extracted/vco_core_merged.spice"
parasitics = "c"

[[bench]]
name = "tune"
deck = "benches/tune.sp"
post = "python3 benches/tune_post.py"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = "python3 benches/startup_post.py"

[[bench]]
name = "detector"
deck = "benches/detector.sp"

[[bench]]
name = "pnoise"
deck = "benches/pnoise.sp"
post = "python3 benches/pnoise_post.py"

[[bench]]
name = "selftest"
deck = "benches/selftest.sp"

[[bench]]
name    = "model"
command = "python3 model/bench.py"
cell    = ["vco_core", "core_control"]

[[bench]]
name       = "sequencer_bench"
command    = "tb/run.sh"
no_corners = "a logic bench"

[[fault]]
patch = "tests/faults/en_mirror_gate.patch"
build = "make netlist"
fails = "spec:startup"
