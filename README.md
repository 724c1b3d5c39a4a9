# MALUP

MALUP is a self-clocked charge-pump up-converter hard macro for IHP SG13G2. It takes 0.35 to 0.60 V
from an on-body harvester behind 20 kohm and lifts it to more than 1.2 V for loads up to 200 nA.
Everything, the clock included, runs from the input pin, so the macro starts with no help from the
rest of the chip. A four-stage cross-coupled pump with 14 pF MIM flying capacitors is clocked by a
current-starved ring oscillator, which a subthreshold beta-multiplier reference biases. A self-timed
break-before-make drive sets the two pump phases, and a start-up hold keeps both plates low until
the ring runs, with clamps that hold them at vss while the supply is too low for the drive. An
output limit watches vout and closes the same hold above about 1.75 to 1.90 V at the sign-off
corners, so there vout stays below 2.0 V and the top stage cannot latch when the source weakens
under a full store. The threshold, and with it the light-load vout, moves at the crossing corners
(doc/crossings.md). With fast transistors at 0 C and worst-case passives it falls to 1.37 to 1.40 V,
so a lightly loaded vout settles well below the sign-off range. With slow transistors at 70 C and
best-case passives it rises to 2.30 V and unloaded vout to 2.33 V, which is listed as out of reach.
The pump core is drawn (layout/malup_core.py) and every row simulates its extracted netlist.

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

Every figure below is from the `signoff run` of signoff/malup.toml and signoff/malup_core.toml that `make test` ran in .ci/run on
a clean clone of commit d724ad8 with an empty HOME (ngspice 45, the kit's PSP models). The reference,
oscillator, limit and drive are simulated from their schematics and the core from its extracted
layout (Magic, capacitance only, parallel fingers joined), although signoff's own table labels those
rows "schematic". Vin is the open-circuit source voltage behind 20 kohm, and vout carries 100 pF and
the load. Each loaded convert point starts from its entry in the settled-start table (made by
`make settle`) and is read over 80 us once it has stopped moving; the drift across that window is
printed and judged. The unloaded points run in the output limit's skip mode and are read over whole
limit cycles.

| Row | Limit | Result | Where | Source | Status |
|---|---|---|---|---|---|
| Vout, 0.40 V, 200 nA, tt (vout_typical) | at least 1.20 V | 1.739 V, settled | tt | macro, extracted core | met |
| Vout, 0.40 V, 200 nA, every corner (vout_400) | at least 1.10 V | 1.532 to 1.739 V, settled | ss_cold | macro, extracted core | met |
| Vout, 0.35 V, 100 nA, tt at 0 and 70 C (vout_350) | at least 1.00 V | 1.565 and 1.567 V, settled | tt, 70 C | macro, extracted core | met |
| Efficiency, 0.40 V, 200 nA, tt | at least 40% (stretch 55%) | 62.7%, settled | tt | macro, extracted core | met, stretch met |
| Input power unloaded, 0.40 V, tt | at most 400 nW | 198 nW over four limit cycles | tt | macro, extracted core | met |
| Drift of vout across the convert window (own rows) | within 1 mV | -0.07 to +0.18 mV loaded; -4.99 mV unloaded | tt unloaded | macro, extracted core | loaded met, unloaded out of reach |
| Start-up to 0.9 V, 0.40 V, 100 nA | at most 1000 us | 175 to 865 us | ss_cold | macro, extracted core | met |
| Reference to 90%, first clock period | at most 1000 us | 181 us, 131 us | ss_cold | macro, extracted core | met |
| Start-up, mismatch (10 samples at tt) | at most 1000 us | 309 to 317 us | tt | macro, extracted core | met |
| Start-up from 0.35 V, tt at 0 and 70 C | at most 1000 us | 315 to 747 us | tt, 0 C | macro, extracted core | met |
| Start-up from 0.32 V, tt (stretch) | at most 1000 us | 794 us | tt | macro, extracted core | met |
| Monotonic start-up (fall of the period average) | 0 mV | 0 at every corner, at 0.35 V and in the 10 samples | | macro, extracted core | met |
| Clock frequency, 0.40 to 0.60 V, every corner | 80 to 500 kHz | 110.3 to 452.9 kHz | ss_cold 0.40 V, ff_hot 0.40 V | macro, extracted core | met |
| Clock frequency, mismatch | 80 to 500 kHz | 231.9 to 240.4 kHz (0.40 V), 205.7 to 216.3 kHz (0.60 V) | tt | macro, extracted core | met |
| Plate swing between settled levels, 0.35 and 0.60 V | at least 95% | 95.9 to 100.8% | ss_cold 0.35 V | macro, extracted core | met |
| Both plates above half the pin (own row) | at most 1% | 0% everywhere, mismatch too | | macro, extracted core | met |
| Neither plate below a tenth of the pin (own row) | at most 1% | 0% everywhere, mismatch too | | macro, extracted core | met |
| Output limit, upper threshold (own rows) | 1.35 to 1.95 V | 1.754 to 1.898 V (run of commit ea65ca2, segmented stack) | ff_hot 0.60 V | limit bench, schematic | met |
| Output limit, hysteresis (own rows) | at least 10 mV | 25.3 to 45.0 mV | ff_hot 0.35 V | limit bench, schematic | met |
| Output limit, own current (own row) | at most 5 nA | 2.1 to 15.3 nA | ff_hot 0.60 V | limit bench, schematic | out of reach at ff_hot |
| Highest vout, unloaded, 0.60 V (own row) | at most 2.0 V | 1.823 to 1.941 V | ff_hot | macro, extracted core | met |
| Output limit, upper threshold at the crossing corners (own row, `make crossings`) | 1.35 to 1.95 V | 1.371 to 2.297 V | ss_hot 0.60 V | limit bench, schematic | out of reach at ss_hot |
| Highest vout, unloaded, 0.60 V, at ss_hot (own row, `make crossings`) | at most 2.0 V | 2.325 V | ss_hot | macro, extracted core | out of reach |
| Pin current after a weaker source or a dropout under a full store (own rows) | at most 2 uA | 0.05 to 1.16 uA; 4.70 uA after the step to 0.35 V at ff_hot | ff_hot | macro, extracted core | out of reach at ff_hot |
| Core device voltages over start-up, restart and return (own rows) | gate 1.65 V, drain to source 2.0 V | at most 0.96 V and 0.96 V | tt, return step, stage 1 | macro, extracted core | met |
| Core Vout at 80 kHz, 0.40 V, 200 nA (core_vout) | at least 1.10 V | 1.364 to 1.584 V | ss_cold | core alone, extracted | met |
| Core DRC, LVS, planted phase-strap fault | zero errors, match, caught | zero, match, caught | | drawn core | met |
| Restart after a dropout (own row) | 0 mV | 0 at tt and ff_hot, 0.757 mV at ss_cold | ss_cold | macro, extracted core | out of reach at ss_cold |
| Model against transistors (model_agreement) | at most 40 mV | 6.5 to 28.6 mV (run of commit ea65ca2) | ff_hot | model against the macro, extracted core | met |

"Out of reach" marks a row whose three or more recorded attempts (doc/attempts/, named in the row)
show that the present design cannot meet it; it stays printed as unmet and listed in signoff/pending.
Other figures of the same run: at tt, 0.40 V, 200 nA the pin sits 17.6 mV peak to peak and the clock
runs at 236.1 kHz; the restorer switches twice per ring period in every oscillator run. The oscillator
bench starts vout below the output limit, so above 0.40 V its pin sags by 100 to 200 mV while the pump
charges vout, as in each burst of the skip mode. The share of the period with both plates below half
the pin (the dead time) stays under 2% except at ss_cold with 0.35 V, where the final PMOS's own rise
gives 4.3%. During start-up the pump delivers 249 nA at ss_cold and 839 nA at ff_hot while Vout
climbs from 0.3 to 0.6 V. Unloaded, the output limit holds the pump and releases it every 37 to 50 us
at tt and 0.40 V, because at each hold both plates fall and stage 4's PMOS returns about 25 mV of vout
into its flying capacitor; a one-off 1 ms run of that point gives 194.6 nW over 20 limit cycles.
The limit's release follows the lower threshold by 15 to 26 us. After a dropout the plate clamps'
gate reaches 46% of the pin at ss_cold, 67% at tt and 81% at ff_hot while the drive holds the plates.
The drawn core covers 103,729 um2 (doc/core_layout.png, made by `make core-picture`). The two crossing
rows come from `make crossings` on commit 528b1d6 (doc/crossings.md), which runs every
block's shortest bench, the output limit and the unloaded macro at the crossing corners outside CI.
The rows that still miss, and every part not built yet, are listed in signoff/pending with their
figures; `make test` prints that list.

The datasheet (doc/datasheet.md, made by benches/datasheet.py) gives every row from the clean-clone
.ci/run of commit 99a5d1d, whose cells are those of commit ea65ca2, after the output limit's stack
diodes were split into four segments each (rows above marked with commit ea65ca2 read the same in
both runs), and the limit's crossing figures from doc/crossings.md. That run ended with exit 0,
malup SIGNOFF OPEN on the four out-of-reach rows only and malup_core SIGNOFF PASS. The newest
clean-clone .ci/run, of commit 671bff8 (same cells and decks), read the same verdicts in 2121 s of
wall time and 189.3 CPU-minutes on 8 cores. That is over the 120 CPU-minute budget, and the overrun
is listed in signoff/pending; doc/bench_times.md gives every bench of that run, start-up 60 minutes
of it, the oscillator 26, the return bench 25 and the model bench 21.

Two planted circuit faults are [[fault]] entries, each a patch in tests/faults/ that signoff applies
to a copy of the project. With the ring's five PMOS starve devices drawn at four times their ratio
to the bias diode, the clock at ff_hot, 0.40 V, 200 nA runs at 838.7 kHz and
oscillator_frequency_fast (the clock row's fast corner alone, one run) fails. With every flying
capacitor unit drawn at half its side, a quarter of its area, the core's vout at 80 kHz falls to
0.255 to 0.549 V and core_vout fails, and the model bench on that copy fits a stage resistance four
times higher at tt (doc/model_fault.md). The two faults' figures read the same in the runs of
commits ea65ca2 and 99a5d1d, and the model bench's record under the capacitor fault is from commit
ea65ca2. `signoff run --release` has not been tried yet, because signoff/pending still holds rows
that are not out of reach (review_r13, review_r24, review_runs, the CPU budget and a tool item).

## Set-up and use

Two commands do all the set-up on a fresh machine of this workplace's kind (Debian with ngspice 45,
KLayout, Magic, Netgen, the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command installed): each
makes a Python venv from requirements.txt on first use.

| Command | What it does |
|---|---|
| `make demo` | the main job: the convert bench at the typical corner through `signoff sim`, printing its figures |
| `make test` | the unit tests of the measurement scripts, the drawn core, then `signoff run` on every configuration in signoff/ |
| `make layout` | the drawn core from layout/malup_core.py into build/gds/malup_core.gds |
| `make joined` | Magic's extracted core with its parallel fingers joined, build/extracted/malup_core_joined.spice, which `make test`, `make sim` and `make demo` make first |
| `make core-picture` | the plan view doc/core_layout.png from that GDS |
| `make sim BENCH=startup CORNER=ss_cold` | one bench at one corner |
| `make phase-gap` | the phase-gap sweep of the pump bench at tt, written to doc/phase_gap.md |
| `make well-bias` | the A/B record of the pump's well tie, written to doc/well_bias.md |
| `make crossings` | the crossing corners (oscillator, core, output limit and the unloaded macro), mismatch ends and 10 ms ramp outside CI, written to doc/crossings.md |
| `make bench-times` | the run time of every bench of the last sign-off run, written to doc/bench_times.md |
| `make settle` | long runs outside CI that rewrite the settled-start table benches/steady_state_table.inc for the loaded convert points (about 15 to 35 CPU-minutes a point) |
| `make model` | the real-number model model/malup.sv with its runner and its self-checking bench, built by Verilator into build/model/ |
| `make model-check` | the model's self-checking bench, which `make test` runs first |
| `make charge-time` | the model bench at every corner through `signoff sim`, then the model's charge time of a 100 nF store, written to doc/charge_time.md and doc/charge_time.png |
| `make load-curve` | the same parameters, then the model's vout and efficiency against load, written to doc/load_curve.md and doc/load_curve.png |
| `make reverse` | the reverse mode outside CI: a charged 100 nF store with the source stepped to 0 V or left open, written to doc/reverse_mode.md |
| `SIGNOFF_JOBS=4 make test` | the same tests with signoff held to four cores, for a shared machine |

The project needs `signoff`, the sign-off command of this workplace, which runs the benches over
the corners and mismatch, checks the drawn core (DRC, LVS, extraction) and judges every figure against
the locked limits in signoff/malup.limits.toml and signoff/malup_core.limits.toml. The macro's benches
simulate the core from Magic's extraction with each set of parallel fingers joined into one device
with a multiplier (layout/join_fingers.py), 21 devices in place of 191 with every wiring capacitor
kept, because device evaluation takes nine tenths of the CPU time and the joined netlist saves about
40% of it with the same figures. The copies of a joined device share one mismatch draw, so in the
mismatch samples each core device varies as one finger would, more than its drawn fingers do
together. signoff/malup_core.toml stays on Magic's own netlist. Only a last line of
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending,
and it is not a sign-off.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf block, and the top malup.spice |
| benches/ | the ngspice decks (convert, startup, restart, return, oscillator, limit, pump, settle, reverse), their Python measurement scripts, the settled-start table and its generator, and the record and crossing scripts |
| layout/ | the klayout.db script that draws malup_core, and the generator that joins the parallel fingers of its extracted netlist |
| model/ | the real-number SystemVerilog model, its runner and self-checking bench, the model bench that fits it (characterise.py) and the script of its records |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits, and the pending list |
| doc/ | datasheet and its template, design review table, failure log, records (phase gap, well bias, bench times, charge time, load curve, the model under the capacitor fault, reverse mode) and the figures |
| tests/ | unit tests of the measurement scripts with their inputs in tests/cases/, and the planted faults in tests/faults/ |

Python 3 with numpy, scipy, matplotlib and pytest from PyPI serves the measurement scripts, the
model bench's fit and the tests; Verilator (5.0 or later, with a C++ compiler) builds the model.
