# Limit mismatch at 0.60 V, attempt 2: each stack diode split in four

Each stack diode became four 0.15 by 100 um devices in series on one gate and one well, the same
width, length and area as the single 400 um device. Each segment draws its own width error, so
the four average it. A 4 nm wider segment moves the threshold at ff_hot, 0.60 V by 1.3 to 2.8 mV,
depending on its place in the diode, against 7.4 mV for the single device (one-off runs of a
shortened limit deck that ramps vout from 1.60 to 2.00 V and back at 0.25 mV/us, schematic). The
extra devices shift the kit's draws to other devices, so these samples are not the same draws as
in the previous cell.

At ff_hot, 0.60 V the ten samples read 1.8673 to 1.8978 V with a sigma of 9.8 mV, and the
hysteresis 25.3 to 32.5 mV (one-off limit run, schematic, 10 samples). In the kit's models,
though, the split diodes conduct more than the single one, and the whole threshold falls (one-off
limit run at the three corners and three pins, schematic).

| Corner | Upper threshold (V) | Hysteresis (mV) | Current (nA) |
|---|---|---|---|
| tt, 0.35 / 0.40 / 0.60 V | 1.7392 / 1.7466 / 1.7710 | 40.9 / 41.5 / 43.1 | 3.893 / 4.036 / 4.538 |
| ss_cold, 0.35 / 0.40 / 0.60 V | 1.8056 / 1.8187 / 1.8410 | 42.8 / 43.5 / 44.8 | 2.130 / 2.335 / 2.667 |
| ff_hot, 0.35 / 0.40 / 0.60 V | 1.8437 / 1.8514 / 1.8766 | 25.4 / 26.4 / 28.4 | 14.27 / 14.54 / 15.26 |

The hysteresis and the response on the pump's slope stay as in the previous cell, and the current
stays within 2 pA of it everywhere. At tt, 0.40 V, however, the limit trips at 1.736 V on the
3 mV/us leg, below the 1.739 V that the macro holds with 200 nA there (vout_typical, clean-clone
.ci/run of commit d724ad8, extracted core). The limit would then cut into the loaded point, which
the drift row judges within 1 mV. Not kept.
