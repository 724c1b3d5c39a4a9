# Bench run times

Made by `make bench-times` (benches/bench_times.py) from the file times of each run of the last
`signoff run signoff/malup.toml`: the time from its deck being written to the last line of its
ngspice log. Each run has one thread, and the whole run kept about seven of the eight cores
busy, so these are close to the CPU seconds and no less.

| Bench | Runs | Seconds at tt, nominal | Longest run (s) | Where | All runs (min) |
|---|---|---|---|---|---|
| convert | 6 | 570, 405, 816, 570 | 1117 | ff_hot_iload_2e-07_vdd_0.4 | 61 |
| oscillator | 41 | 90, 81, 68, 89, 104, 83, 65 | 188 | tt_iload_2e-07_vdd_0.4_sample_7 | 63 |
| startup | 16 | 459, 329, 655, 232 | 655 | tt_iload_1e-07_vdd_0.32 | 80 |
