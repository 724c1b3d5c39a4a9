# Bench run times

Made by `make bench-times` (benches/bench_times.py) from the file times of each run of the last
`signoff run signoff/malup.toml`: the time from its deck being written to the last line of its
ngspice log, and for the model bench from its command being written to the last line of its
log (its ngspice runs go one after another). Each run has one thread, and the whole run kept
about seven of the eight cores busy, so these are close to the CPU seconds and no less.

| Bench | Runs | Seconds at tt, nominal | Longest run (s) | Where | All runs (min) |
|---|---|---|---|---|---|
| convert | 9 | 172, 57, 74, 107, 106 | 172 | tt_iload_0_vdd_0.4 | 14 |
| limit | 16 | 35, 36 | 41 | tt_vdd_0.4_sample_10 | 8 |
| model | 3 | 438 | 480 | ff_hot_iload_2e-07_vdd_0.4 | 21 |
| oscillator | 41 | 33, 43, 50, 33, 39, 39, 41 | 72 | ff_hot_iload_0_vdd_0.4 | 26 |
| restart | 3 | 163 | 267 | ff_hot_iload_1e-07_vdd_0.4 | 11 |
| return | 6 | 273, 217 | 483 | ff_hot_after_0.35_dropout_0_iload_2e-07_vdd_0.6 | 25 |
| startup | 16 | 341, 257, 457, 163 | 457 | tt_iload_1e-07_vdd_0.32 | 60 |
