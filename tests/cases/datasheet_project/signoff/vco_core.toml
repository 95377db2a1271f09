# ------------------------------------------------------------------------------
# vco_core.toml   synthetic drawn-core configuration for the datasheet tests
# ------------------------------------------------------------------------------
[library]
cells = ["vco_core"]

[[fault]]
patch = "tests/faults/bank_on_dp.patch"
build = "make layout"
fails = "lvs"
