# Corners and rows for the datasheet generator's tests, shaped like signoff/pll.limits.toml

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0

[[spec]]
name = "bandwidth_low"
figure = "blocks.bandwidth_min_mhz"
min = 4
unit = "MHz"
about = "smallest closed-loop -3 dB bandwidth over division ratios 12 to 18 (model)"

[[spec]]
name = "jitter"
figure = "blocks.jitter_rms_ps"
max = 4.0
unit = "ps"
about = "random jitter integrated from 10 kHz to 100 MHz at 4.0 GHz (model estimate)"

[[spec]]
name = "jitter_stretch"
figure = "blocks.jitter_rms_ps"
max = 3.0
unit = "ps"
stretch = true
about = "random jitter, stretch goal (model estimate)"

[[spec]]
name = "holdover"
figure = "blocks.holdover_drift_pct"
max = 1.0
unit = "%"
corners = ["ff"]
at = { temp = 105 }
reason = "the fast corner at 105 C"
about = "largest frequency error after the reference stops (model, leakage from the bench)"

[[spec]]
name = "power"
figure = "blocks.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
about = "PLL supply power at 4.0 GHz in lock (transistors)"

[[spec]]
name = "lock_start"
figure = "loop.start_error_ps"
min = 200
unit = "ps"
about = "phase error at the start of the closed-loop run"

[[spec]]
name = "logic_setup_slow"
figure = "flow.setup_slack_slow_ps"
min = 0
unit = "ps"
corners = ["tt"]
reason = "the flow times its own corners"
about = "worst setup slack at the slow library corner"

[[spec]]
name = "calibration"
figure = "spine.code_error"
max = 1
unit = "codes"
about = "distance to the best code of the sweep (model on transistor-measured spine and replica)"
