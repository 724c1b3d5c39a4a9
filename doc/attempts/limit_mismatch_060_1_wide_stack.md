# Limit mismatch at 0.60 V, attempt 1: wider stack diodes

The previous cell (commit 92ec8b5) reads 1.8765 to 1.9557 V over ten mismatch samples at ff_hot,
0.60 V, with sample 7 at 1.9557 V and the nominal point at 1.9106 V (one-off limit run, schematic,
10 samples). Each device's draw in that sample, weighed by its sensitivity, puts 39.7 mV of
sample 7's 45 mV in the two stack diodes, both drawn narrow by 2.2 and 3.2 sigma (sensitivities
from one-off runs of a shortened limit deck, schematic, described in the failure log under
"Output limit threshold under mismatch"). The kit gives each device a
width error of 4 nm whatever its length, which is 2.7% of 0.15 um.

We widened both diodes to 0.2 by 540 um, the same W/L of 1/2700 at 1.8 times the area, so the
same draw is 2% of the width. At ff_hot, 0.60 V the ten samples read 1.8637 to 1.9130 V with a
sigma of 13 mV, sample 7 at 1.9130 V, and the hysteresis 21.1 to 26.6 mV (one-off limit run,
schematic, 10 samples). The nominal points in the same kind of run give the following (one-off
limit run at the three corners and three pins, schematic).

| Corner | Upper threshold (V) | Hysteresis (mV) | Current (nA) | Upper on the pump's slope (V) |
|---|---|---|---|---|
| tt, 0.35 / 0.40 / 0.60 V | 1.7535 / 1.7611 / 1.7862 | 34.3 / 35.0 / 36.8 | 3.909 / 4.053 / 4.558 | 1.6886 / 1.6979 / 1.7298 |
| ss_cold, 0.35 / 0.40 / 0.60 V | 1.8095 / 1.8232 / 1.8466 | 35.7 / 36.6 / 38.1 | 2.142 / 2.351 / 2.687 | 1.7292 / 1.7455 / 1.7758 |
| ff_hot, 0.35 / 0.40 / 0.60 V | 1.8550 / 1.8625 / 1.8872 | 20.5 / 21.6 / 23.7 | 14.27 / 14.54 / 15.26 | 1.8344 / 1.8439 / 1.8745 |

The settled thresholds meet the aim, but the larger gate and well area couples vout's slope into
sense. On the 3 mV/us leg the limit now trips 63 mV below its settled threshold at tt, 0.40 V and
80 mV below it at ss_cold, 0.35 V, against 12 mV at both in the previous cell, and the hysteresis
on that leg falls from 89.5 to 19.2 mV at tt, 0.40 V. The current also rises by 6 to 13 pA at tt
and ss_cold. A 0.3 um width at the same W/L sits well below the previous threshold (under 1.70 V at
tt, 0.40 V), and 0.3 by 1200 um or 0.3 by 1600 um, which bring tt back to 1.794 and 1.804 V, leave
2.8 and -11.3 mV of hysteresis there (one-off runs of a shortened limit deck that ramps vout from
1.60 to 2.00 V and back at 0.25 mV/us, schematic). Not kept.
