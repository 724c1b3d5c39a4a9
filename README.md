# MALUP

MALUP is a self-clocked charge-pump up-converter hard macro for IHP SG13G2. It takes 0.35 to 0.60 V
from an on-body harvester behind 20 kohm and lifts it to more than 1.2 V for a few hundred nanoamperes
of load. Everything, the clock included, runs from the input pin, so the macro starts with no help
from the rest of the chip. A four-stage cross-coupled pump with 14 pF MIM flying capacitors is
clocked by a current-starved ring oscillator, which a subthreshold beta-multiplier reference biases.
Break-before-make drivers set the two pump phases.

```
 vin ──┬──────────────┬──────────────┬──────────────────────┐
       │              │              │                      │
  ┌────┴─────┐  vlo ┌─┴──────────┐ clk ┌─┴──────────┐ gate ┌───┴──────────┐
  │malup_ref ├─────►│ malup_osc  ├────►│ malup_drv  ├─────►│ malup_core   ├──► vout
  │rhigh     │ibias │ 5-stage    │     │ splitter,  │drives│ final inv.,  │
  │filter,   ├─────►│ starved    │     │ hold,      │ (4)  │ 4 stages,    │
  │beta mult.│      │ ring,      │     │ break-     │      │ 8 x 14 pF,   │
  └──────────┘      │ Schmitt    │     │ before-make│      │ 70 pF on vin │
                    └────────────┘     └────────────┘      └──────────────┘
```

## Results

Every figure below is from the transistor schematic (estimated wire loads, no extracted layout)
in ngspice 45 with the kit's PSP models, made by `make test` (the `signoff run` of
signoff/malup.toml), unless the Run column names another target. Vin is the open-circuit source
voltage behind 20 kohm; vout carries 100 pF and the load.

RESULTS_TABLE

The rows that still miss, and every part not built yet, are listed in signoff/pending with their
measured figures; `make test` prints that list.

## Set-up and use

Two commands do all the set-up on a fresh machine of this workplace's kind (Debian with ngspice 45,
the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command installed): each makes a Python venv
from requirements.txt on first use.

| Command | What it does |
|---|---|
| `make demo` | the main job: the convert bench at the typical corner through `signoff sim`, printing its figures |
| `make test` | the unit tests of the measurement scripts, then `signoff run` on every configuration in signoff/ |
| `make sim BENCH=startup CORNER=ss_cold` | one bench at one corner |
| `make phase-gap` | the phase-gap sweep of the pump bench at tt, written to doc/phase_gap.md |

The project needs `signoff`, the sign-off command of this workplace, which runs the benches over
the corners and mismatch and judges every figure against the locked limits in
signoff/malup.limits.toml. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means
that everything that failed is on signoff/pending, and it is not a sign-off.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block, and the top malup.spice |
| benches/ | the ngspice decks (convert, startup, oscillator, pump) and their Python measurement scripts |
| signoff/ | the configuration, the locked limits copied from the specification, and the pending list |
| doc/ | design review table, failure log, phase-gap record |
| tests/ | unit tests of the measurement scripts; their inputs in tests/cases/ |
| model/, layout/ | the real-number model and the drawn core, not built yet |

Python 3 with numpy, scipy, matplotlib and pytest from PyPI serves the measurement scripts and tests.
