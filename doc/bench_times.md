# Bench run times

Made by `make bench-times` (benches/bench_times.py) from the file times of each run of the last
`signoff run signoff/malup.toml`: the time from its deck being written to the last line of its
ngspice log. Each run has one thread, and the whole run kept about seven of the eight cores
busy, so these are close to the CPU seconds and no less.

| Bench | Runs | Seconds at tt, nominal | Longest run (s) | Where | All runs (min) |
|---|---|---|---|---|---|
| convert | 6 | 190, 138, 275, 211 | 374 | ff_hot_iload_2e-07_vdd_0.4 | 22 |
| oscillator | 41 | 54, 40, 34, 45, 49, 38, 32 | 97 | ff_hot_iload_2e-07_vdd_0.4 | 30 |
| restart | 3 | 185 | 201 | ss_cold_iload_1e-07_vdd_0.4 | 8 |
| startup | 16 | 374, 278, 455, 181 | 455 | tt_iload_1e-07_vdd_0.32 | 61 |
