# Limit mismatch at 0.60 V, attempt 3: split stack with longer segments

As attempt 2, with every segment 105 um long (420 um a diode, W/L 1/2800), which brings the tt
threshold back to within 5 mV of the previous cell. This is the cell we kept. All figures come from
one-off limit runs on the schematic, the nominal points from one run at the three corners and
three pins, and the samples from one run with 10 samples at tt and ff_hot, 0.40 and 0.60 V.

| Corner, pin | Upper (V) | Lower (V) | Hysteresis (mV) | Current (nA) |
|---|---|---|---|---|
| tt, 0.35 V | 1.7540 | 1.7132 | 40.8 | 3.902 |
| tt, 0.40 V | 1.7615 | 1.7200 | 41.4 | 4.046 |
| tt, 0.60 V | 1.7864 | 1.7433 | 43.1 | 4.550 |
| ss_cold, 0.35 V | 1.8175 | 1.7748 | 42.7 | 2.135 |
| ss_cold, 0.40 V | 1.8309 | 1.7875 | 43.4 | 2.341 |
| ss_cold, 0.60 V | 1.8537 | 1.8089 | 44.8 | 2.675 |
| ff_hot, 0.35 V | 1.8642 | 1.8390 | 25.2 | 14.27 |
| ff_hot, 0.40 V | 1.8720 | 1.8457 | 26.3 | 14.54 |
| ff_hot, 0.60 V | 1.8975 | 1.8693 | 28.3 | 15.26 |
| tt, 0.40 V, 10 samples | 1.751 to 1.778 | 1.709 to 1.736 | 40.8 to 43.0 | 3.85 to 4.29 |
| tt, 0.60 V, 10 samples | 1.776 to 1.803 | 1.732 to 1.760 | 42.5 to 44.7 | 4.30 to 4.85 |
| ff_hot, 0.40 V, 10 samples | 1.862 to 1.893 | 1.833 to 1.868 | 23.4 to 29.9 | 13.14 to 15.63 |
| ff_hot, 0.60 V, 10 samples | 1.888 to 1.919 | 1.857 to 1.891 | 25.2 to 32.4 | 13.77 to 16.73 |

The highest sample is 1.919 V, at ff_hot, 0.60 V, 31 mV under the 1.95 V limit, and the nominal
thresholds at 0.40 V fall by 4.7 mV at tt and 12.8 mV at ff_hot. On the 3 mV/us leg the limit trips
at 1.747 V at tt, 0.40 V (1.754 V in the previous cell), still above the 1.739 V of the loaded
point, and the highest sample on that leg at ff_hot, 0.60 V reads 1.946 V (1.975 V in the previous
cell). The current matches the previous cell to within 1 pA at every nominal point. It is lower at
tt and higher by 0.1 to 1.0 pA at ss_cold and ff_hot, about what the solver's relative tolerance of
3e-4 allows (0.8 pA at 2.7 nA). The wider spread of the sampled current comes from the shifted
draws of the same devices. Kept.
