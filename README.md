# MALUP

MALUP is a self-clocked charge-pump up-converter hard macro for IHP SG13G2. It takes 0.35 to 0.60 V
from an on-body harvester behind 20 kohm and lifts it to more than 1.2 V for a few hundred nanoamperes
of load. Everything, the clock included, runs from the input pin, so the macro starts with no help
from the rest of the chip. A four-stage cross-coupled pump with 14 pF MIM flying capacitors is
clocked by a current-starved ring oscillator, which a subthreshold beta-multiplier reference biases.
A self-timed break-before-make drive sets the two pump phases, and a start-up hold keeps both plates
low until the ring runs. The pump core is drawn (layout/malup_core.py) and every row simulates its
extracted netlist.

```
 vin ──────┬────────────────┬──────────────────┬───────────────────┐
           │                │                  │                   │
     ┌─────┴─────┐ vlo ┌────┴──────┐ clk ┌─────┴──────┐ gates ┌────┴─────────┐
     │ malup_ref ├────►│ malup_osc ├────►│ malup_drv  ├──────►│ malup_core   ├──► vout
     │ rhigh     │     │ 5-stage   │     │ self-timed │  (4)  │ final inv.,  │
     │ filter,   ├────►│ starved   │     │ break-     │       │ 4 stages,    │
     │ beta mult.│ibias│ ring,     │     │ before-make│       │ 8 x 14 pF,   │
     └───────────┘     │ Schmitt   │     │ hold, rest │       │ 70 pF on vin │
                       └───────────┘     └────────────┘       └──────────────┘
```

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this workplace's kind (Debian with ngspice 45,
KLayout, Magic, Netgen, the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command installed): each
makes a Python venv from requirements.txt on first use.

| Command | What it does |
|---|---|
| `make demo` | the main job: the convert bench at the typical corner through `signoff sim`, printing its figures |
| `make test` | the unit tests of the measurement scripts, the drawn core, then `signoff run` on every configuration in signoff/ |
| `make layout` | the drawn core from layout/malup_core.py into build/gds/malup_core.gds |
| `make core-picture` | the plan view doc/core_layout.png from that GDS |
| `make sim BENCH=startup CORNER=ss_cold` | one bench at one corner |
| `make phase-gap` | the phase-gap sweep of the pump bench at tt, written to doc/phase_gap.md |
| `make well-bias` | the A/B record of the pump's well tie, written to doc/well_bias.md |
| `make crossings` | the crossing corners, mismatch ends and 10 ms ramp outside CI, written to doc/crossings.md |
| `make bench-times` | the run time of every bench of the last sign-off run, written to doc/bench_times.md |

The project needs `signoff`, the sign-off command of this workplace, which runs the benches over
the corners and mismatch, checks the drawn core (DRC, LVS, extraction) and judges every figure against
the locked limits in signoff/malup.limits.toml and signoff/malup_core.limits.toml. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending,
and it is not a sign-off.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block, and the top malup.spice |
| benches/ | the ngspice decks (convert, startup, restart, oscillator, pump), their Python measurement scripts, and the record and crossing scripts |
| layout/ | the klayout.db script that draws malup_core |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits, and the pending list |
| doc/ | design review table, failure log, records (phase gap, well bias, bench times) and the core's plan view |
| tests/ | unit tests of the measurement scripts with their inputs in tests/cases/, and the planted layout fault in tests/faults/ |

The real-number model (model/) is not built yet. Python 3 with numpy, scipy, matplotlib and pytest
from PyPI serves the measurement scripts and tests.
