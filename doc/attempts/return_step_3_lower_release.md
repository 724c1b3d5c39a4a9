# Return step, attempt 3: a lower release

The limit was replaced by an ideal comparator with 30 mV of hysteresis in one-off return runs
(ff_hot, source 0.60 to 0.35 V, 200 nA, extracted core). Releases at 1.74, 1.65 and 1.45 V drew
4.63, 4.50 and 4.97 uA in the window. At the release from 1.45 V, below what the pump holds from
0.35 V, the stages still sat at s1 0.89 V, s2 1.25 V and s3 1.54 V, and s1 had fallen only 20 mV in
260 us of hold. Stage 1 latched at the first burst in every run and stayed latched until the load
had drained s3, s2 and s1 through vout, about 320 us after the step. No release level meets the row.
