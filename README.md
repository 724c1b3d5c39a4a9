# MALUP

MALUP is a self-clocked charge-pump up-converter hard macro for IHP SG13G2. It takes 0.35 to 0.60 V
from an on-body harvester behind 20 kohm and lifts it to more than 1.2 V for a few hundred nanoamperes
of load. Everything, the clock included, runs from the input pin, so the macro starts with no help
from the rest of the chip. A four-stage cross-coupled pump with 14 pF MIM flying capacitors is
clocked by a current-starved ring oscillator, which a subthreshold beta-multiplier reference biases.
A self-timed break-before-make drive sets the two pump phases, and a start-up hold keeps both plates
low until the ring runs, with clamps that hold them at vss while the supply is too low for the drive.
An output limit watches vout and closes the same hold above about 1.77 to 1.91 V, so vout stays
below 2.0 V and the top stage cannot latch when the source weakens under a full store. The pump
core is drawn (layout/malup_core.py) and every row simulates its extracted netlist.

```
 vin ──────┬────────────────┬──────────────────┬───────────────────┐
           │                │                  │                   │
     ┌─────┴─────┐ vlo ┌────┴──────┐ clk ┌─────┴──────┐ gates ┌────┴─────────┐
     │ malup_ref ├────►│ malup_osc ├────►│ malup_drv  ├──────►│ malup_core   ├──┬──► vout
     │ rhigh     │     │ 5-stage   │     │ self-timed │  (4)  │ final inv.,  │  │
     │ filter,   ├──┬─►│ starved   │     │ break-     │       │ 4 stages,    │  │
     │ beta mult.│  │  │ ring,     │     │ before-make│       │ 8 x 14 pF,   │  │
     └───────────┘  │  │ Schmitt   │     │ hold, rest │       │ 70 pF on vin │  │
               ibias│  └───────────┘     └─────▲──────┘       └──────────────┘  │
                    │                          │ full                           │
                    │                    ┌─────┴────────┐                       │
                    └───────────────────►│ malup_lim    │◄──────────────────────┘
                                         │ PMOS stack,  │
                                         │ hysteresis   │
                                         └──────────────┘
```

## Results

Every figure below is from the `signoff run` of signoff/malup.toml and signoff/malup_core.toml that
`make test` ran in .ci/run on a clean clone of commit 63359dc (ngspice 45, the kit's PSP models). In
malup.toml the reference, oscillator and drive are simulated from their schematics and the core from
its extracted layout (Magic, capacitance only), although signoff's own table labels those rows
"schematic". Vin is the open-circuit source voltage behind 20 kohm, and vout carries 100 pF and the
load. The convert bench runs 0.25 ms from a start below every corner's steady state, so its Vout,
efficiency and unloaded power are lower bounds (Vout still rises by 5 to 27 mV across the window, and
the plate clamps' gate starts at vss, above where the running pump holds it).

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| Vout, 0.40 V, 200 nA, tt (vout_typical) | at least 1.20 V | 1.669 V | tt | macro, extracted core | met |
| Vout, 0.40 V, 200 nA, every corner (vout_400) | at least 1.10 V | 1.465 to 1.669 V | ss_cold | macro, extracted core | met |
| Vout, 0.35 V, 100 nA, tt at 0 and 70 C (vout_350) | at least 1.00 V | 1.465 to 1.527 V | tt, 0 C | macro, extracted core | met |
| Efficiency, 0.40 V, 200 nA, tt | at least 40% | 50.5% | tt | macro, extracted core | met (stretch 55% missed) |
| Input power unloaded, 0.40 V, tt | at most 400 nW | 320 nW | tt | macro, extracted core | met |
| Start-up to 0.9 V, 0.40 V, 100 nA | at most 1000 us | 167 to 831 us | ss_cold | macro, extracted core | met |
| Reference to 90%, first clock period | at most 1000 us | 102 us, 108 us | ss_cold | macro, extracted core | met |
| Start-up, mismatch (10 samples at tt) | at most 1000 us | 290 to 298 us | tt | macro, extracted core | met |
| Start-up from 0.35 V, tt at 0 and 70 C | at most 1000 us | 305 to 723 us | tt, 0 C | macro, extracted core | met |
| Start-up from 0.32 V, tt (stretch) | at most 1000 us | 774 us | tt | macro, extracted core | met |
| Monotonic start-up (fall of the period average) | 0 mV | 0 at every corner, at 0.35 V and in the 10 samples | | macro, extracted core | met |
| Clock frequency, 0.40 to 0.60 V, every corner | 80 to 500 kHz | 113.2 to 410.4 kHz | ss_cold 0.40 V, ff_hot 0.40 V | macro, extracted core | met |
| Clock frequency, mismatch | 80 to 500 kHz | 232.0 to 240.8 kHz (0.40 V), 154.4 to 161.3 kHz (0.60 V), sigma 1.5% and 1.6% | tt | macro, extracted core | met |
| Plate swing against the pin, 0.35 and 0.60 V | at least 95% | 117.9 to 121.4% | ss_cold 0.35 V | macro, extracted core | met |
| Both plates above half the pin (own row) | at most 1% | 0% everywhere, mismatch too | | macro, extracted core | met |
| Neither plate below a tenth of the pin (own row) | at most 1% | at most 0.040% | ff_hot 0.50 V | macro, extracted core | met |
| Restart after a dropout (own row) | 0 mV | 0 at tt and ff_hot, 0.84 mV at ss_cold | ss_cold | macro, extracted core | open |
| Core Vout at 80 kHz, 0.40 V, 200 nA (core_vout) | at least 1.10 V | 1.364 to 1.584 V | ss_cold | core alone, extracted | met |
| Core DRC, LVS, planted phase-strap fault | zero errors, match, caught | zero, match, caught | | drawn core | met |
| Model against transistors | at most 40 mV | no model yet | | | open |

Other figures of the same run: at tt, 0.40 V, 200 nA the pin sits 25.1 mV peak to peak and the clock
runs at 236.3 kHz; the restorer switches twice per ring period in every oscillator run. The share of
the period with both plates below half the pin (the dead time) stays under 1.5% except at ss_cold with
0.35 V, where the final PMOS's own rise gives 4.0%. During start-up the pump delivers 249 nA at
ss_cold and 536 nA at tt while Vout climbs from 0.3 to 0.6 V. The drawn core covers 103,729 um2
(doc/core_layout.png, made by `make core-picture`). That whole .ci/run on a clean clone took 1317 s of
wall time and 118.3 CPU-minutes on 8 cores, inside the 120 CPU-minute budget, while the crossing runs
shared the machine, and the same run on commit 45824ff, which changed only docs and the pending list,
took 1080 s and 111.2 CPU-minutes alone; doc/bench_times.md lists every bench of the run before it.
`make crossings` on commit 63359dc (doc/crossings.md) meets every row it runs at ss, 70 C and ff, 0 C
with the passives against the transistors (the ring at 95.6 kHz at ff, 0 C, 0.60 V) and in the
mismatch runs at both ends of the band, and the 10 ms Vin ramp at tt shows no fall. The rows that
still miss, and every part not built yet, are listed in signoff/pending with their figures; `make
test` prints that list.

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
| `make settle` | long runs outside CI that rewrite the settled-start table benches/steady_state_table.inc for the loaded convert points (about 15 to 35 CPU-minutes a point) |

The project needs `signoff`, the sign-off command of this workplace, which runs the benches over
the corners and mismatch, checks the drawn core (DRC, LVS, extraction) and judges every figure against
the locked limits in signoff/malup.limits.toml and signoff/malup_core.limits.toml. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending,
and it is not a sign-off.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block, and the top malup.spice |
| benches/ | the ngspice decks (convert, startup, restart, return, oscillator, limit, pump, settle), their Python measurement scripts, the settled-start table and its generator, and the record and crossing scripts |
| layout/ | the klayout.db script that draws malup_core |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits, and the pending list |
| doc/ | design review table, failure log, records (phase gap, well bias, bench times) and the core's plan view |
| tests/ | unit tests of the measurement scripts with their inputs in tests/cases/, and the planted layout fault in tests/faults/ |

The real-number model (model/) is not built yet. Python 3 with numpy, scipy, matplotlib and pytest
from PyPI serves the measurement scripts and tests.
