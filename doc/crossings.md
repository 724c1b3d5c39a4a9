# Crossings

Made by `make crossings` (benches/crossings.py), outside CI, with the drawn core extracted and
the other blocks on their schematics. Each block's
shortest bench runs at the corners that the specification's ranges allow beyond the sign-off's
three: ss at 70 C with the passives at bcs (ss_hot) and ff at 0 C with the passives at wcs
(ff_cold), at Vin 0.35 and 0.60 V. The mismatch runs at the two ends of the frequency band and
a start-up on a 10 ms Vin ramp follow. Each table is the one that `signoff sim` printed.
The ramp's times count from the start of the 10 ms ramp, so only its monotonic rows apply.
A run named on the command line is made again and the other tables are kept from the last
record; with --reuse a run whose folder already holds a table is read, not run.

## ref, oscillator and drive at the crossing corners, Vin 0.35 and 0.60 V

`signoff sim benches/crossings.toml oscillator --corner ss_hot,ff_cold --samples 0 --at vdd=0.35,0.6`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump clock frequency for Vin 0.40 to 0.60 V, unloaded and at 200 nA, every corner, schematic oscillator | at least 80, at most 500 | 95.641 | kHz | ff_cold iload=0 vdd=0.6 | 95.641 | 379.65 | met on the schematic |
| pump clock swing as a share of the Vin pin voltage, so that it tracks Vin | at least 95 | 116.07 | % | ss_hot iload=2e-07 vdd=0.35 | 116.07 | 123.18 | met on the schematic |
| share of the clock period with both plates above half the pin | at most 1 | 0 | % | ss_hot iload=2e-07 vdd=0.35 | 0 | 0 | met on the schematic |
| share of the clock period with neither plate below a tenth of the pin | at most 1 | 0.036 | % | ss_hot iload=2e-07 vdd=0.6 | 0 | 0.036 | met on the schematic |
| phase_overlap_unloaded | at most 1 | 0 | % | ss_hot iload=0 vdd=0.35 | 0 | 0 | met on the schematic |
| phase_float_unloaded | at most 1 | 0.041 | % | ss_hot iload=0 vdd=0.6 | 0 | 0.041 | met on the schematic |

## extracted core at the crossing corners, Vin 0.35 and 0.60 V

`signoff sim benches/crossings_core.toml pump --corner ss_hot,ff_cold --samples 0 --at vdd=0.35,0.6`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| core Vout at Vin 0.40 V and 200 nA, clocked at 80 kHz, the lowest frequency that the specification allows | at least 1.1 | 1.1817 | V | ss_hot fclk=80000.0 iload=2e-07 vdd=0.35 | 1.1817 | 2.5138 | met |

## ten mismatch samples at ss_cold, Vin 0.60 V, unloaded

`signoff sim signoff/malup.toml oscillator --corner ss_cold --samples 10 --at vdd=0.6 --at iload=0`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump clock frequency for Vin 0.40 to 0.60 V, unloaded and at 200 nA, every corner, schematic oscillator | at least 80, at most 500 | 125.97 | kHz | ss_cold iload=0.0 vdd=0.6 | 125.97 | 125.97 | met on the schematic |
| pump clock frequency over the fixed-seed mismatch run, at its fast end | at most 500 | 128.82 | kHz | ss_cold iload=0.0 vdd=0.6 sample 9 | 123.56 | 128.82 | met on the schematic |
| pump clock frequency over the fixed-seed mismatch run, at its slow end | at least 80 | 123.56 | kHz | ss_cold iload=0.0 vdd=0.6 sample 2 | 123.56 | 128.82 | met on the schematic |
| pump clock swing as a share of the Vin pin voltage, so that it tracks Vin | at least 95 | 119.53 | % | ss_cold iload=0.0 vdd=0.6 | 119.53 | 119.53 | met on the schematic |
| share of the clock period with both plates above half the pin | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 | 0 | 0 | met on the schematic |
| share of the clock period with neither plate below a tenth of the pin | at most 1 | 0.008 | % | ss_cold iload=0.0 vdd=0.6 | 0.008 | 0.008 | met on the schematic |
| phase_overlap_unloaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 | 0 | 0 | met on the schematic |
| phase_float_unloaded | at most 1 | 0.008 | % | ss_cold iload=0.0 vdd=0.6 | 0.008 | 0.008 | met on the schematic |
| phase_overlap_mismatch_loaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 sample 1 | 0 | 0 | met on the schematic |
| phase_overlap_mismatch_unloaded | at most 1 | 0 | % | ss_cold iload=0.0 vdd=0.6 sample 1 | 0 | 0 | met on the schematic |
| phase_float_mismatch_loaded | at most 1 | 0.009 | % | ss_cold iload=0.0 vdd=0.6 sample 6 | 0.0075 | 0.009 | met on the schematic |
| phase_float_mismatch_unloaded | at most 1 | 0.009 | % | ss_cold iload=0.0 vdd=0.6 sample 6 | 0.0075 | 0.009 | met on the schematic |

## ten mismatch samples at ff_hot, Vin 0.40 V, 200 nA

`signoff sim signoff/malup.toml oscillator --corner ff_hot --samples 10 --at vdd=0.4 --at iload=2e-7`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump clock frequency for Vin 0.40 to 0.60 V, unloaded and at 200 nA, every corner, schematic oscillator | at least 80, at most 500 | 410.42 | kHz | ff_hot iload=2e-07 vdd=0.4 | 410.42 | 410.42 | met on the schematic |
| pump clock frequency over the fixed-seed mismatch run, at its fast end | at most 500 | 422.68 | kHz | ff_hot iload=2e-07 vdd=0.4 sample 9 | 399.58 | 422.68 | met on the schematic |
| pump clock frequency over the fixed-seed mismatch run, at its slow end | at least 80 | 399.58 | kHz | ff_hot iload=2e-07 vdd=0.4 sample 2 | 399.58 | 422.68 | met on the schematic |
| pump clock swing as a share of the Vin pin voltage, so that it tracks Vin | at least 95 | 119.72 | % | ff_hot iload=2e-07 vdd=0.4 | 119.72 | 119.72 | met on the schematic |
| share of the clock period with both plates above half the pin | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 | 0 | 0 | met on the schematic |
| share of the clock period with neither plate below a tenth of the pin | at most 1 | 0.014 | % | ff_hot iload=2e-07 vdd=0.4 | 0.014 | 0.014 | met on the schematic |
| phase_overlap_unloaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 | 0 | 0 | met on the schematic |
| phase_float_unloaded | at most 1 | 0.014 | % | ff_hot iload=2e-07 vdd=0.4 | 0.014 | 0.014 | met on the schematic |
| phase_overlap_mismatch_loaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 sample 1 | 0 | 0 | met on the schematic |
| phase_overlap_mismatch_unloaded | at most 1 | 0 | % | ff_hot iload=2e-07 vdd=0.4 sample 1 | 0 | 0 | met on the schematic |
| phase_float_mismatch_loaded | at most 1 | 0.017 | % | ff_hot iload=2e-07 vdd=0.4 sample 6 | 0.0125 | 0.017 | met on the schematic |
| phase_float_mismatch_unloaded | at most 1 | 0.017 | % | ff_hot iload=2e-07 vdd=0.4 sample 6 | 0.0125 | 0.017 | met on the schematic |

## start-up at tt with a 10 ms Vin ramp to 0.40 V, 100 nA

`signoff sim signoff/malup.toml startup --corner tt --samples 0 --at vdd=0.4 --at iload=1e-7 --at temp=27 --at edge=10e-3 --at runtime=12e-3`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from the start of the 50 us Vin edge until Vout reaches 0.9 V, 100 nA load | at most 1000 | 8026.4 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 8026.4 | 8026.4 | missed on the schematic |
| time until the reference current reaches 90% of its final value | at most 1000 | 6596.5 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 6596.5 | 6596.5 | missed on the schematic |
| time until the pump clock completes its first full-swing period | at most 1000 | 2910.9 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 2910.9 | 2910.9 | missed on the schematic |
| largest fall between clock-period averages of Vout from the start of the Vin edge until Vout reaches 0.9 V | at most 0 | 0 | mV | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 0 | 0 | met on the schematic |
| start-up from Vin 0.35 V, typical process at 0 and 70 C | at most 1000 | 8026.4 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 8026.4 | 8026.4 | missed on the schematic |
| startup_350_reference | at most 1000 | 6596.5 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 6596.5 | 6596.5 | missed on the schematic |
| startup_350_oscillator | at most 1000 | 2910.9 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 2910.9 | 2910.9 | missed on the schematic |
| startup_350_monotonic | at most 0 | 0 | mV | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 0 | 0 | met on the schematic |
| stretch goal: start-up from Vin 0.32 V at typical | at most 1000 | 8026.4 | us | tt edge=0.01 iload=1e-07 runtime=0.012 temp=27.0 vdd=0.4 | 8026.4 | 8026.4 | missed on the schematic (stretch) |
