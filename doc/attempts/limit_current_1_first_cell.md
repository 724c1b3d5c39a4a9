# Limit current, attempt 1: the first cell

The first cell (commit 696ed96) fed its pull-ups from a diode that carried 0.16 Iref from vin, and
each pull-up was one copy of it. The sink took 1.25/4 Iref from vout through the stack. The limit
bench gives 4.40 and 5.12 nA at tt, 2.32 and 3.04 nA at ss_cold and 15.51 and 16.67 nA at ff_hot,
at 0.35 and 0.60 V (one-off limit runs, schematic). At ff_hot, 0.60 V the sink alone takes 5.21 nA
from vout, and vin gives 11.46 nA, because Iref doubles there and the first and output stages
conduct through the whole window below the trip. The cell misses the row at tt, 0.60 V as well.
