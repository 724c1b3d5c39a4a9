# Bench run times

Made by `make bench-times` (benches/bench_times.py) from the file times of each run of the last
`signoff run signoff/malup.toml`: the time from its deck being written to the last line of its
ngspice log. Each run has one thread, and the whole run kept about seven of the eight cores
busy, so these are close to the CPU seconds and no less.

| Bench | Runs | Seconds at tt, nominal | Longest run (s) | Where | All runs (min) |
|---|---|---|---|---|---|
| convert | 9 | 172, 54, 73, 100, 85 | 172 | tt_iload_0_vdd_0.4 | 13 |
| limit | 16 | 16, 14 | 16 | tt_vdd_0.35 | 3 |
| oscillator | 41 | 37, 42, 46, 31, 56, 46, 44 | 72 | ff_hot_iload_2e-07_vdd_0.4 | 27 |
| restart | 3 | 172 | 267 | ff_hot_iload_1e-07_vdd_0.4 | 11 |
| return | 6 | 254, 197 | 472 | ff_hot_after_0.35_dropout_0_iload_2e-07_vdd_0.6 | 23 |
| startup | 16 | 391, 285, 492, 183 | 492 | tt_iload_1e-07_vdd_0.32 | 61 |
