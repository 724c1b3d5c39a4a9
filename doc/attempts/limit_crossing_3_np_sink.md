# Limit at the crossing corners, attempt 3: a sink that follows the NMOS threshold

A sink that draws less at ss and more at ff would offset the stack's own spread. We replaced the
four sink units by one NMOS whose gate sits on a PMOS diode fed by one 0.08 Iref copy of the
pull-ups' mirror from vin, so the sink current goes with the difference between the PMOS diode's
and the NMOS's thresholds. Both move the same way between ss and ff, and the NMOS, being long and
narrow, moves a little further. The hysteresis units stay on ibias. Upper thresholds from one-off
DC sweeps of vout on the limit with the reference, schematic, Vin 0.35 V, with the sink current
just below the trip.

| Gate diode, sink | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 2 by 2 um, 0.3 by 40 um | 1.796 (2.54 nA) | | 1.550 (2.66 nA) | 2.026 (2.58 nA) | |
| 0.5 by 10 um, 0.15 by 100 um | 1.992 (3.91 nA) | 2.078 (2.99 nA) | 1.832 (4.62 nA) | 2.170 (3.45 nA) | 1.738 (3.99 nA) |
| 0.5 by 10 um, 0.15 by 200 um | 1.730 (2.15 nA) | 1.878 (1.76 nA) | 1.510 (2.43 nA) | 1.908 (1.98 nA) | 1.466 (2.06 nA) |

The sink no longer rises with temperature or rhigh, but it differs by only 1.03 to 1.34 times
between ff_hot and ss_hot, where the present stack needs about 1.7 times (2.1 nA or less at ss_hot
for 1.92 V, 3.6 nA or more at ff_hot for 1.685 V), so ss_hot and ff_hot still lie 0.34 to 0.48 V
apart. The last cell is the only one with ss_hot under 1.95 V, and it puts ff_hot at 1.510 V and
tt at 1.730 V, both below the loaded vout at those corners (1.659 and 1.740 V), where the limit
would hold a running pump. A sink that depends on two device types would also depend on the
kit's skewed corners (sf, fs), which were not run. Not kept.
