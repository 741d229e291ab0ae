# results table case: the included rows
[[spec]]
name = "step"
figure = "gain.step_db"
min = 1.5
max = 2.5
unit = "dB"
about = "Each gain step"

[[spec]]
name = "power"
figure = "function.p_mw"
max = 4.7
unit = "mW"
about = "Supply power | awake"

[[spec]]
name = "checks"
figure = "sequencer.failures"
max = 0
about = "Failed checks"
