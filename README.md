# MALUP

MALUP is a self-clocked charge-pump up-converter hard macro for IHP SG13G2. It takes 0.35 to 0.60 V
from an on-body harvester behind 20 kohm and lifts it to more than 1.2 V for a few hundred nanoamperes
of load. Everything, the clock included, runs from the input pin, so the macro starts with no help
from the rest of the chip. A four-stage cross-coupled pump with 14 pF MIM flying capacitors is
clocked by a current-starved ring oscillator, which a subthreshold beta-multiplier reference biases.
Break-before-make drivers set the two pump phases.

```
 vin ──────┬────────────────┬──────────────────┬───────────────────┐
           │                │                  │                   │
     ┌─────┴─────┐ vlo ┌────┴──────┐ clk ┌─────┴──────┐ gates ┌────┴─────────┐
     │ malup_ref ├────►│ malup_osc ├────►│ malup_drv  ├──────►│ malup_core   ├──► vout
     │ rhigh     │     │ 5-stage   │     │ splitter,  │  (4)  │ final inv.,  │
     │ filter,   ├────►│ starved   │     │ start-up   │       │ 4 stages,    │
     │ beta mult.│ibias│ ring,     │     │ hold, break│       │ 8 x 14 pF,   │
     └───────────┘     │ Schmitt   │     │ before make│       │ 70 pF on vin │
                       └───────────┘     └────────────┘       └──────────────┘
```

## Results

Every figure in the table is from the transistor schematic (estimated wire loads, no extracted
layout) in ngspice 45 with the kit's PSP models. It was made by the `signoff run` of
signoff/malup.toml that `make test` runs, on a clean clone through .ci/run. Vin is the open-circuit
source voltage behind 20 kohm, and vout carries 100 pF and the load. The rows that the specification
states for the extracted core are judged on the schematic core until the core is drawn.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Vout, 0.40 V, 200 nA, tt (vout_typical) | at least 1.20 V | 1.722 V | tt | met |
| Vout, 0.40 V, 200 nA, every corner (vout_400) | at least 1.10 V | 1.722 V at tt, 1.729 V at ff_hot; ss_cold not settled | ss_cold | open |
| Vout, 0.35 V, 100 nA, tt at 0 and 70 C (vout_350) | at least 1.00 V | 1.469 V | tt, 0 C | met |
| Efficiency, 0.40 V, 200 nA, tt | at least 40% | 65.1% | tt | met (stretch 55% met) |
| Input power unloaded, 0.40 V, tt | at most 400 nW | 165 nW | tt | met |
| Start-up to 0.9 V, 0.40 V, 100 nA | at most 1000 us | 283 us at tt, 147 us at ff_hot, not reached by 1100 us at ss_cold | ss_cold | open |
| Reference to 90%, first clock period | at most 1000 us | 73 us, 87 us | ss_cold | met |
| Start-up, mismatch (10 samples at tt) | at most 1000 us | 312 us | tt | met |
| Start-up from 0.35 V, tt at 0 and 70 C | at most 1000 us | 912 us | tt, 0 C | met |
| Start-up from 0.32 V, tt (stretch) | at most 1000 us | 1046 us | tt | missed |
| Monotonic start-up (fall of the period average) | 0 mV | 0.009 to 0.040 mV | ss_cold | open |
| Clock frequency, 0.40 to 0.60 V, every corner | 80 to 500 kHz | 92.8 to 427.9 kHz | ss_cold 0.60 V, ff_hot 0.40 V | met |
| Clock frequency, mismatch | 80 to 500 kHz | 85.8 to 327.3 kHz | tt | met |
| Clock swing against the pin, 0.35 and 0.60 V | at least 95% | 100 to 107%, but 0.06% at ss_cold, 0.35 V | ss_cold 0.35 V | open |
| Model against transistors | at most 40 mV | no model yet | | open |

Other figures of the same run at tt, 0.40 V, 200 nA: pin 0.371 V, pin ripple 21.8 mV, clock 216 kHz,
the core's own supply 1325 nA and the reference, oscillator and driver together 103 nA. The
pump bench on the schematic core alone gives 1.762 V at tt and 230 kHz, in the phase-gap sweep of
doc/phase_gap.md (`make phase-gap`, gap 0). doc/bench_times.md lists the run time of
every bench (`make bench-times`).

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
| `make bench-times` | the run time of every bench of the last sign-off run, written to doc/bench_times.md |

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
| doc/ | design review table, failure log, phase-gap and bench-time records |
| tests/ | unit tests of the measurement scripts, with their inputs in tests/cases/ |
| model/, layout/ | the real-number model and the drawn core, not built yet |

Python 3 with numpy, scipy, matplotlib and pytest from PyPI serves the measurement scripts and tests.
