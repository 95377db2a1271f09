# ---------------------------------------------------------------------------
# siapush.limits.toml   synthetic rows for the datasheet tests
# ---------------------------------------------------------------------------
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 1.32
temp    = 105
res     = "bcs"
cap     = "bcs"
hbt     = "bcs"

[[spec]]
name   = "band_low"
figure = "tune.f2_low_ghz"
max    = 26.5
unit   = "GHz"
about  = "lowest 2f0 over the eight band codes and the Vtune range"

[[spec]]
name   = "pout"
figure = "tune.pout_min_dbm"
min    = -10
unit   = "dBm"
about  = "lowest 2f0 power into 50 ohm over codes and Vtune"

[[spec]]
name    = "detector"
figure  = "detector.error_max_mv"
max     = 30
unit    = "mV"
corners = ["tt"]
reason  = "typical on the worst mismatch sample"
samples = 2
about   = "largest untrimmed reading error"

[[spec]]
name    = "model_frequency"
figure  = "model.freq_error_max_pct"
max     = 1
unit    = "%"
corners = ["tt"]
reason  = "model against transistors at typical"
about   = "largest model-to-transistor 2f0 error over the eight codes"

[[spec]]
name    = "phase_noise"
figure  = "pnoise.l1m_dbc_hz"
max     = -92
unit    = "dBc/Hz"
corners = ["tt"]
reason  = "an estimate at typical"
stretch = true
about   = "Leeson estimate of 2f0 phase noise at 1 MHz offset"

[[spec]]
name    = "sequencer_bench"
figure  = "sequencer_bench.failures"
max     = 0
unit    = "checks"
corners = ["tt"]
reason  = "a logic bench"
about   = "failed checks of the self-checking bench around the model"
