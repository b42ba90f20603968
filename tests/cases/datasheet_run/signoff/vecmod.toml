include = "signoff/limits.toml"

[[bench]]
name = "trim"
command = "python3 scripts/trim_bench.py"

[[bench]]
name = "states"
deck = "benches/states.sp"

[[bench]]
name = "logic"
command = "python3 scripts/logic_bench.py"
