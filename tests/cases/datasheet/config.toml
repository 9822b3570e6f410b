include = "tests/cases/datasheet/limits.toml"
name = "demo"

[[spec]]
name = "checks"
figure = "logic.failures"
max = 0
about = "failed checks of the logic testbench"
