# Phase gap sweep

Made by `make phase-gap` (benches/phase_gap.py) from the pump bench on the schematic core at tt,
27 C, Vin 0.40 V behind 20 kohm, 200 nA, 230 kHz, with a dead time between the phases (both plates
low) of the given length. The gates are driven through 25 kohm, the output resistance of malup_drv.
Backflow is the reverse charge per clock period out of the pump into vout.

| Gap (ns) | Vout (V) | Input power (nW) | Efficiency (%) | Backflow (pC per period) | Drift (mV) |
|---|---|---|---|---|---|
| 0 | 1.760 | 463.8 | 75.9 | 0.308 | 0.0 |
| 25 | 1.733 | 499.3 | 69.4 | 0.852 | 0.5 |
| 100 | 1.741 | 504.2 | 69.1 | 1.254 | 0.5 |
| 250 | 1.701 | 604.0 | 56.3 | 2.469 | 1.5 |
