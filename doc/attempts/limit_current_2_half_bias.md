# Limit current, attempt 2: the pull-ups' bias branch at half current

The pull-ups' diode carries 0.08 Iref from sixteen units, and each pull-up is two copies of it, so
the thresholds stay where they were and the branch draws half as much from vin. This is the present
cell. The limit bench gives 3.90 and 4.55 nA at tt, 2.13 and 2.67 nA at ss_cold and 14.27 and
15.26 nA at ff_hot, at 0.35 and 0.60 V (one-off limit runs, schematic, on commit ed82686; 14.3 and
15.3 nA at ff_hot in the clean-clone .ci/run of commit d724ad8). With a zero-volt meter in each
branch, the 15.26 nA at ff_hot, 0.60 V split into 5.21 nA through the stack into the sink,
4.95 nA in the first stage, 3.88 nA in the output stage and 1.23 nA in the bias branch (one-off
limit run, schematic). At ff, 70 C sense sits only 40 to 110 mV above vss below the trip, where the
first stage's pull-down already conducts: it draws 1.1 nA at 1.70 V of vout and 3.3 nA at 1.87 V,
and fullb falls from about 1.89 V, so both stages draw near their full current through the window. The sink's 0.31 Iref alone is above 5 nA.
