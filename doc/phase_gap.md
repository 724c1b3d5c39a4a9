# Phase gap sweep

Made by `make phase-gap` (benches/phase_gap.py) from the pump bench on the schematic core at tt,
27 C, Vin 0.40 V behind 20 kohm, 200 nA, 230 kHz, with a dead time between the phases (both plates
low) of the given length. Backflow is the reverse charge per clock period out of the pump into vout.

| Gap (ns) | Vout (V) | Input power (nW) | Efficiency (%) | Backflow (pC per period) | Drift (mV) |
|---|---|---|---|---|---|
| 0 | 1.762 | 461.9 | 76.3 | 0.262 | 0.1 |
| 25 | 1.735 | 496.3 | 69.9 | 0.809 | 0.4 |
| 100 | 1.741 | 504.6 | 69.0 | 1.260 | 0.5 |
| 250 | 1.701 | 604.5 | 56.3 | 2.476 | 1.5 |
