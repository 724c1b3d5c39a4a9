# Limit current, attempt 3: the sink at an eighth of Iref

Every current of the cell was cut so that ff_hot fits 5 nA. The sink is ten units in series
(1.25/10 Iref) with ten more beside the last one while full is low. The stack is two PMOS diodes of
0.15 by 1000 um, the lower one in the vout well so that its body effect restores the threshold, and
the sense device is 0.15 by 120 um. The pull-ups' diode carries 1.25/64 Iref from 64 units, and
every pull-up is a copy of its size, two in the first stage, one Schmitt copy and three in the
output stage. The first stage's pull-down is six 0.15 by 10 um devices and the output pull-down 0.15 by
20 um.

At every corner the row is met, and so are the thresholds (one-off limit runs, schematic):

| Corner, pin | Current (nA) | Upper threshold (V) | Hysteresis (mV) |
|---|---|---|---|
| tt, 0.35 V | 1.41 | 1.793 | 22.7 |
| tt, 0.60 V | 1.75 | 1.829 | 28.7 |
| ss_cold, 0.35 V | 0.85 | 1.882 | 38.8 |
| ss_cold, 0.60 V | 1.07 | 1.923 | 41.0 |
| ff_hot, 0.35 V | 3.79 | 1.869 | 23.5 |
| ff_hot, 0.60 V | 3.99 | 1.895 | 30.1 |

Ten mismatch samples at tt, 0.40 V give 1.778 to 1.834 V and 21.4 to 27.6 mV. At ff_hot, 0.60 V,
though, full never rises above half the pin in two of ten samples, 5 and 10, and stays at 0.09 V
in sample 5 (one-off limit run, schematic, 10 samples). There the LV NMOS conducts about 0.64 nA
at zero gate voltage (0.15 by 20 um, one-off DC run of one device), and the three output copies
carry only about 0.9 nA, so the mismatch of the small copies leaves full low and the limit never
holds the pump. Five output copies keep full high but take the hysteresis at ff_hot to -1.7 mV at
0.60 V and -7.5 mV at 0.35 V (one-off limit runs, schematic). At ff, 70 C the first stage already
pulls fullb down from about 1.71 V of vout, where sense is 50 mV, so the output stage decides the
switch by its own balance and the Schmitt copy no longer acts. The cell also trips 40 to 63 us
early on the pump's slope and releases 59 to 96 us late at tt and ss_cold, against 3 to 5 and
22 to 26 us for the present cell.

Other sizes on the way failed the bench outright. A 250 um sense device with the sink at
1.25/12 Iref gave 4.49 and 4.75 nA at ff_hot, but it held sense up, and the limit did not release
above 1.50 V on the 3 mV/us fall at tt, 0.35 V and at ss_cold. The sense device in the vout well
left sense at about 0.2 V after the dropout, so full rose to 99 to 100% of the pin at start-up with
vout empty. A stack in its own wells tripped at 1.660 V after the fast leg at tt, 0.35 V, released
at 1.671 V and tripped again at 1.748 V. Cutting the currents below the ff, 70 C leakage of the
pull-downs leaves no robust switch there, and keeping them above it takes the total past 5 nA, so
the cell was not kept.
