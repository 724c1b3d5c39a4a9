# Bench run times

Made by `make bench-times` (benches/bench_times.py) from the file times of each run of the last
`signoff run signoff/malup.toml`: the time from its deck being written to the last line of its
ngspice log. Each run has one thread, and the whole run kept about seven of the eight cores
busy, so these are close to the CPU seconds and no less.

| Bench | Runs | Seconds at tt, nominal | Longest run (s) | Where | All runs (min) |
|---|---|---|---|---|---|
| convert | 9 | 99, 28, 42, 60, 51 | 99 | tt_iload_0_vdd_0.4 | 8 |
| limit | 16 | 16, 18 | 18 | tt_vdd_0.6 | 4 |
| oscillator | 41 | 18, 18, 18, 17, 18, 18, 18 | 31 | ff_hot_iload_2e-07_vdd_0.35 | 13 |
| restart | 3 | 96 | 142 | ff_hot_iload_1e-07_vdd_0.4 | 6 |
| return | 6 | 137, 98 | 269 | ff_hot_after_0.35_dropout_0_iload_2e-07_vdd_0.6 | 13 |
| startup | 16 | 193, 125, 243, 103 | 243 | tt_iload_1e-07_vdd_0.32 | 32 |
