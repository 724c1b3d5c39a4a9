# Crossings

Made by `make crossings` (benches/crossings.py), outside CI, with the drawn core extracted and
the other blocks on their schematics. Each block's
shortest bench runs at the corners that the specification's ranges allow beyond the sign-off's
three: ss at 70 C with the passives at bcs (ss_hot) and ff at 0 C with the passives at wcs
(ff_cold), at Vin 0.35 and 0.60 V, and so does the output limit's bench, whose crossing rows
limit_upper_crossing and vout_max_unloaded_crossing are in benches/crossings.toml. The unloaded
macro at ss_hot, 0.60 V runs 400 us from 1.70 V so that vout reaches the threshold, and its table
judges that one run by every convert row. The mismatch runs at the two ends of the frequency
band and a start-up on a 10 ms Vin ramp follow. At 0.35 V the oscillator bench starts vout at
1.69 V, above the limit's threshold at ff_cold, so that run starts it at 1.25 V, where the pump
charges vout harder than at the sign-off start. Each table is the one that `signoff sim` printed.
The ramp's times count from the start of the 10 ms ramp, so only its monotonic rows apply.
A run named on the command line is made again and the other tables are kept from the last
record; with --reuse a run whose folder already holds a table is read, not run.

## ref, oscillator and drive at ss_hot, Vin 0.35 and 0.60 V

`signoff sim benches/crossings.toml oscillator --corner ss_hot --samples 0 --at vdd=0.35,0.6`

Read from the earlier run in build/crossings/oscillator_crossings.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump clock frequency for Vin 0.40 to 0.60 V, unloaded and at 200 nA, every corner, schematic oscillator | at least 80, at most 500 | 406.7 | kHz | ss_hot iload=2e-07 vdd=0.6 | 357.89 | 406.7 | met on the schematic |
| pump clock swing as a share of the Vin pin voltage, so that it tracks Vin | at least 95 | 96.307 | % | ss_hot iload=2e-07 vdd=0.6 | 96.307 | 97.159 | met on the schematic |
| share of the clock period with both plates above half the pin | at most 1 | 0 | % | ss_hot iload=2e-07 vdd=0.35 | 0 | 0 | met on the schematic |
| share of the clock period with neither plate below a tenth of the pin | at most 1 | 0 | % | ss_hot iload=2e-07 vdd=0.35 | 0 | 0 | met on the schematic |
| phase_overlap_unloaded | at most 1 | 0 | % | ss_hot iload=0 vdd=0.35 | 0 | 0 | met on the schematic |
| phase_float_unloaded | at most 1 | 0 | % | ss_hot iload=0 vdd=0.35 | 0 | 0 | met on the schematic |
| oscillator_frequency_fast | at least 80, at most 500 | 406.7 | kHz | ss_hot iload=2e-07 vdd=0.6 | 357.89 | 406.7 | met on the schematic |

## ref, oscillator and drive at ff_cold, Vin 0.60 V

`signoff sim benches/crossings.toml oscillator --corner ff_cold --samples 0 --at vdd=0.6`

Read from the earlier run in build/crossings/oscillator_ff_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump clock frequency for Vin 0.40 to 0.60 V, unloaded and at 200 nA, every corner, schematic oscillator | at least 80, at most 500 | 119.95 | kHz | ff_cold iload=0 vdd=0.6 | 119.95 | 121.04 | met on the schematic |
| pump clock swing as a share of the Vin pin voltage, so that it tracks Vin | at least 95 | 101.69 | % | ff_cold iload=2e-07 vdd=0.6 | 101.69 | 101.69 | met on the schematic |
| share of the clock period with both plates above half the pin | at most 1 | 0 | % | ff_cold iload=2e-07 vdd=0.6 | 0 | 0 | met on the schematic |
| share of the clock period with neither plate below a tenth of the pin | at most 1 | 0 | % | ff_cold iload=2e-07 vdd=0.6 | 0 | 0 | met on the schematic |
| phase_overlap_unloaded | at most 1 | 0 | % | ff_cold iload=0 vdd=0.6 | 0 | 0 | met on the schematic |
| phase_float_unloaded | at most 1 | 0 | % | ff_cold iload=0 vdd=0.6 | 0 | 0 | met on the schematic |
| oscillator_frequency_fast | at least 80, at most 500 | 121.04 | kHz | ff_cold iload=2e-07 vdd=0.6 | 121.04 | 121.04 | met on the schematic |

## ref, oscillator and drive at ff_cold, Vin 0.35 V, vout from 1.25 V

`signoff sim benches/crossings.toml oscillator --corner ff_cold --samples 0 --at vdd=0.35 --at vtop=1.25`

Read from the earlier run in build/crossings/oscillator_ff_cold_035.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump clock frequency for Vin 0.40 to 0.60 V, unloaded and at 200 nA, every corner, schematic oscillator | at least 80, at most 500 | 168.14 | kHz | ff_cold iload=0 vdd=0.35 vtop=1.25 | 168.14 | 168.46 | met on the schematic |
| pump clock swing as a share of the Vin pin voltage, so that it tracks Vin | at least 95 | 97.7 | % | ff_cold iload=2e-07 vdd=0.35 vtop=1.25 | 97.7 | 97.7 | met on the schematic |
| share of the clock period with both plates above half the pin | at most 1 | 0 | % | ff_cold iload=2e-07 vdd=0.35 vtop=1.25 | 0 | 0 | met on the schematic |
| share of the clock period with neither plate below a tenth of the pin | at most 1 | 0 | % | ff_cold iload=2e-07 vdd=0.35 vtop=1.25 | 0 | 0 | met on the schematic |
| phase_overlap_unloaded | at most 1 | 0 | % | ff_cold iload=0 vdd=0.35 vtop=1.25 | 0 | 0 | met on the schematic |
| phase_float_unloaded | at most 1 | 0 | % | ff_cold iload=0 vdd=0.35 vtop=1.25 | 0 | 0 | met on the schematic |
| oscillator_frequency_fast | at least 80, at most 500 | 168.46 | kHz | ff_cold iload=2e-07 vdd=0.35 vtop=1.25 | 168.46 | 168.46 | met on the schematic |

## extracted core at the crossing corners, Vin 0.35 and 0.60 V

`signoff sim benches/crossings_core.toml pump --corner ss_hot,ff_cold --samples 0 --at vdd=0.35,0.6`

Read from the earlier run in build/crossings/pump_crossings.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| core Vout at Vin 0.40 V and 200 nA, clocked at 80 kHz, the lowest frequency that the specification allows | at least 1.1 | 1.1817 | V | ss_hot fclk=80000.0 iload=2e-07 vdd=0.35 | 1.1817 | 2.5138 | met |

## output limit at the crossing corners, Vin 0.35 and 0.60 V

`signoff sim benches/crossings.toml limit --corner ss_hot,ff_cold --samples 0 --at vdd=0.35,0.6 --at bottom=1.2 --at top=2.6 --at near=1.3 --at far=2.45`

Read from the earlier run in build/crossings/limit_crossings.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| upper threshold of the output limit, above every running vout's margin and below six times the lowest running pin | at least 1.35, at most 1.95 | 2.2967 | V | ss_hot bottom=1.2 far=2.45 near=1.3 top=2.6 vdd=0.6 | 1.3706 | 2.2967 | missed on the schematic |
| upper less lower threshold, so the limit cannot chatter | at least 10 | 32.136 | mV | ff_cold bottom=1.2 far=2.45 near=1.3 top=2.6 vdd=0.35 | 32.136 | 51.634 | met on the schematic |
| the limit's own current from vout and vin, vout just below the upper threshold | at most 5 | 7.6672 | nA | ss_hot bottom=1.2 far=2.45 near=1.3 top=2.6 vdd=0.6 | 3.0449 | 7.6672 | missed on the schematic |
| upper threshold of the output limit at the crossing corners | at least 1.35, at most 1.95 | 2.2967 | V | ss_hot bottom=1.2 far=2.45 near=1.3 top=2.6 vdd=0.6 | 1.3706 | 2.2967 | missed on the schematic |

## highest vout unloaded at ss_hot, Vin 0.60 V, 400 us from 1.70 V

`signoff sim benches/crossings.toml convert --corner ss_hot --samples 0 --at vdd=0.6 --at iload=0 --at runtime=4e-4 --at temp=70`

Read from the earlier run in build/crossings/unloaded_crossing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout at Vin 0.40 V and 200 nA, typical | at least 1.2 | 2.2391 | V | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 2.2391 | 2.2391 | met on the schematic |
| Vout at Vin 0.40 V and 200 nA, every corner, extracted core | at least 1.1 | 2.2391 | V | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 2.2391 | 2.2391 | met on the schematic |
| Vout at Vin 0.35 V and 100 nA, typical process at 0 and 70 C, extracted core | at least 1 | 2.2391 | V | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 2.2391 | 2.2391 | met on the schematic |
| output power over input-pin power at Vin 0.40 V and 200 nA, clock and reference counted, typical | at least 40 | 0 | % | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 0 | 0 | missed on the schematic |
| stretch goal for the efficiency row | at least 55 | 0 | % | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 0 | 0 | missed on the schematic (stretch) |
| input-pin power with Vout unloaded (100 pF only) at Vin 0.40 V, typical | at most 400 | 720.88 | nW | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 720.88 | 720.88 | missed on the schematic |
| signed drift of vout across the convert window at Vin 0.40 V and 200 nA | at least -1, at most 1 | 72.913 | mV | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 72.913 | 72.913 | missed on the schematic |
| settled_350 | at least -1, at most 1 | 72.913 | mV | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 72.913 | 72.913 | missed on the schematic |
| settled_unloaded | at least -1, at most 1 | 72.913 | mV | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 72.913 | 72.913 | missed on the schematic |
| highest vout, unloaded, at Vin 0.60 V | at most 2 | 2.3245 | V | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 2.3245 | 2.3245 | missed on the schematic |
| highest vout, unloaded, at Vin 0.60 V at the crossing corner with the highest threshold | at most 2 | 2.3245 | V | ss_hot iload=0.0 runtime=0.0004 temp=70.0 vdd=0.6 | 2.3245 | 2.3245 | missed on the schematic |

## ten mismatch samples at ss_cold, Vin 0.60 V, unloaded

`signoff sim signoff/malup.toml oscillator --corner ss_cold --samples 10 --at vdd=0.6 --at iload=0`

Read from the earlier run in build/crossings/mismatch_slow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump clock frequency for Vin 0.40 to 0.60 V, unloaded and at 200 nA, every corner, schematic oscillator | at least 80, at most 500 | 130.21 | kHz | ss_cold iload=0.0 vdd=0.6 | 130.21 | 130.21 | met on the schematic |
| pump clock frequency over the fixed-seed mismatch run, at its fast end | at most 500 | 132.71 | kHz | ss_cold iload=0.0 vdd=0.6 sample 3 | 127.97 | 132.71 | met on the schematic |
| pump clock frequency over the fixed-seed mismatch run, at its slow end | at least 80 | 127.97 | kHz | ss_cold iload=0.0 vdd=0.6 sample 5 | 127.97 | 132.71 | met on the schematic |
| pump clock swing as a share of the Vin pin voltage, so that it tracks Vin | at least 95 | 100.85 | % | ss_cold iload=0.0 vdd=0.6 | 100.85 | 100.85 | met on the schematic |
| share of the clock period with both plates above half the pin | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 | 0 | 0 | met on the schematic |
| share of the clock period with neither plate below a tenth of the pin | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 | 0 | 0 | met on the schematic |
| phase_overlap_unloaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 | 0 | 0 | met on the schematic |
| phase_float_unloaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 | 0 | 0 | met on the schematic |
| phase_overlap_mismatch_loaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 sample 1 | 0 | 0 | met on the schematic |
| phase_overlap_mismatch_unloaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 sample 1 | 0 | 0 | met on the schematic |
| phase_float_mismatch_loaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 sample 1 | 0 | 0 | met on the schematic |
| phase_float_mismatch_unloaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 sample 1 | 0 | 0 | met on the schematic |
| oscillator_frequency_fast | at least 80, at most 500 | 130.21 | kHz | ss_cold iload=0.0 vdd=0.6 | 130.21 | 130.21 | met on the schematic |

## ten mismatch samples at ff_hot, Vin 0.40 V, 200 nA

`signoff sim signoff/malup.toml oscillator --corner ff_hot --samples 10 --at vdd=0.4 --at iload=2e-7`

Read from the earlier run in build/crossings/mismatch_fast.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump clock frequency for Vin 0.40 to 0.60 V, unloaded and at 200 nA, every corner, schematic oscillator | at least 80, at most 500 | 452.89 | kHz | ff_hot iload=2e-07 vdd=0.4 | 452.89 | 452.89 | met on the schematic |
| pump clock frequency over the fixed-seed mismatch run, at its fast end | at most 500 | 466.92 | kHz | ff_hot iload=2e-07 vdd=0.4 sample 9 | 440.13 | 466.92 | met on the schematic |
| pump clock frequency over the fixed-seed mismatch run, at its slow end | at least 80 | 440.13 | kHz | ff_hot iload=2e-07 vdd=0.4 sample 2 | 440.13 | 466.92 | met on the schematic |
| pump clock swing as a share of the Vin pin voltage, so that it tracks Vin | at least 95 | 99.029 | % | ff_hot iload=2e-07 vdd=0.4 | 99.029 | 99.029 | met on the schematic |
| share of the clock period with both plates above half the pin | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 | 0 | 0 | met on the schematic |
| share of the clock period with neither plate below a tenth of the pin | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 | 0 | 0 | met on the schematic |
| phase_overlap_unloaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 | 0 | 0 | met on the schematic |
| phase_float_unloaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 | 0 | 0 | met on the schematic |
| phase_overlap_mismatch_loaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 sample 1 | 0 | 0 | met on the schematic |
| phase_overlap_mismatch_unloaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 sample 1 | 0 | 0 | met on the schematic |
| phase_float_mismatch_loaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 sample 1 | 0 | 0 | met on the schematic |
| phase_float_mismatch_unloaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 sample 1 | 0 | 0 | met on the schematic |
| oscillator_frequency_fast | at least 80, at most 500 | 452.89 | kHz | ff_hot iload=2e-07 vdd=0.4 | 452.89 | 452.89 | met on the schematic |

## start-up at tt with a 10 ms Vin ramp to 0.40 V, 100 nA

`signoff sim signoff/malup.toml startup --corner tt --samples 0 --at vdd=0.4 --at iload=1e-7 --at temp=27 --at edge=10e-3 --at runtime=12e-3`

Read from the earlier run in build/crossings/ramp_10ms.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from the start of the 50 us Vin edge until Vout reaches 0.9 V, 100 nA load | at most 1000 | 8031.4 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 8031.4 | 8031.4 | missed on the schematic |
| time until the reference current reaches 90% of its final value | at most 1000 | 6649.3 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 6649.3 | 6649.3 | missed on the schematic |
| time until the pump clock completes its first full-swing period | at most 1000 | 2908.3 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 2908.3 | 2908.3 | missed on the schematic |
| largest fall between clock-period averages of Vout from the start of the Vin edge until Vout reaches 0.9 V | at most 0 | 0 | mV | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 0 | 0 | met on the schematic |
| start-up from Vin 0.35 V, typical process at 0 and 70 C | at most 1000 | 8031.4 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 8031.4 | 8031.4 | missed on the schematic |
| startup_350_reference | at most 1000 | 6649.3 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 6649.3 | 6649.3 | missed on the schematic |
| startup_350_oscillator | at most 1000 | 2908.3 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 2908.3 | 2908.3 | missed on the schematic |
| startup_350_monotonic | at most 0 | 0 | mV | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 0 | 0 | met on the schematic |
| stretch goal: start-up from Vin 0.32 V at typical | at most 1000 | 8031.4 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 8031.4 | 8031.4 | missed on the schematic (stretch) |
| largest gate-to-source or gate-to-drain voltage of any core device during start-up | at most 1.65 | 0.30564 | V | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 0.30564 | 0.30564 | met on the schematic |
| largest drain-to-source voltage of any core device during start-up | at most 2 | 0.35202 | V | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 0.35202 | 0.35202 | met on the schematic |
