include = "tests/cases/wireload/limits.toml"

[[spec]]
name = "cases"
max = 0
