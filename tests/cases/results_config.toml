# results table case: two limited rows, a 3 sigma row and a logic row
include = "tests/cases/results_limits.toml"

[[spec]]
name = "swing"
figure = "wakeup.swing_mv"
max = 300
unit = "mV"
samples = 10
statistic = "3sigma"
about = "Swing, mean + 3 sigma"
