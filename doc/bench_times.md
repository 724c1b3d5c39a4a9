# Bench run times

Made by `make bench-times` (benches/bench_times.py) from the file times of each run of the last
`signoff run signoff/malup.toml`: the time from its deck being written to the last line of its
ngspice log. Each run has one thread, and the whole run kept about seven of the eight cores
busy, so these are close to the CPU seconds and no less.

| Bench | Runs | Seconds at tt, nominal | Longest run (s) | Where | All runs (min) |
|---|---|---|---|---|---|
| convert | 6 | 216, 165, 298, 209 | 407 | ff_hot_iload_2e-07_vdd_0.4 | 24 |
| oscillator | 41 | 44, 39, 27, 36, 49, 46, 32 | 86 | ff_hot_iload_2e-07_vdd_0.4 | 27 |
| restart | 3 | 161 | 176 | ss_cold_iload_1e-07_vdd_0.4 | 7 |
| startup | 16 | 332, 255, 412, 193 | 412 | tt_iload_1e-07_vdd_0.32 | 57 |
