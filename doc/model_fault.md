# Model bench under the pump-capacitor fault

One-off run of the model bench (`signoff sim signoff/malup.toml model --corner tt --samples 0`) on a
copy of the project at commit 14d5291 with tests/faults/pump_capacitors.patch applied and the core
drawn, extracted and joined again (make joined), against the same bench on the unpatched project.
Source: the model bench, which simulates the schematic blocks with the extracted core.

| Figure | Clean | Capacitors at a quarter | Ratio |
|---|---|---|---|
| flying capacitance, per branch (pF) | 14.03 | 3.51 | 0.25 |
| stage resistance at the agreement point (kohm) | 150.3 | 601.4 | 4.0 |
| stage gain alpha | 1.210 | 1.086 | |
| switch drop (mV) | 91.2 | 49.2 | |
| model vout at 0.40 V, 200 nA (V) | 1.7513 | 1.3305 | |
| macro vout at 0.40 V, 200 nA (V) | 1.7394 | 1.6679, still falling 80.2 mV across its window | |

The stage resistance, 1 / (2 f C) plus the switch's share, moves with the capacitance by a factor
of 4.0. The macro's convert run starts from the settled-start table of the clean pump, so under
the fault it has not settled within its window, and model_agreement then reads 337 mV; the row
that the fault's [[fault]] entry aims at is core_vout.
