include = "tests/cases/results_table/demo.limits.toml"

[[spec]]
name = "settle"
figure = "step.settle_ns"
max = 5
unit = "ns"
stretch = true
