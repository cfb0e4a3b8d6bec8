include = "tests/cases/results/limits.toml"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "logic bench failures"
