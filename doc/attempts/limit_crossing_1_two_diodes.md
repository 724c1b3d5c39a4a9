# Limit at the crossing corners, attempt 1: two diodes on the sink

The comparator PMOS (0.15 by 20 um, gate on vss) adds a third threshold voltage, and with it a
third device's spread between ss and ff, to the two diodes of the stack. We removed
it, tied the lower diode's gate and drain straight to the sink and the first stage, and lengthened
every stack segment so that the two diodes alone reach the threshold. Everything else, the sink at
1.25/4 Iref included, is the present cell. The figures are upper thresholds from one-off DC sweeps
of vout from 1.0 to 2.8 V on the limit with the reference and the bench's bias load, schematic, at
Vin 0.35 V. On the limit bench the present cell reads within 6 mV of its sweep.

| Cell | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| present cell | 1.750 | 1.814 | 1.856 | 2.240 | 1.372 |
| two diodes, 4 x 140 um segments | 1.632 | 1.692 | 1.828 | 2.148 | 1.258 |
| two diodes, 4 x 180 um segments | 1.712 | 1.764 | 1.912 | 2.272 | 1.322 |

Without the comparator's threshold the diodes run further above weak inversion, so they follow
the sink current more steeply, and the sink current still rises with temperature and with
best-case rhigh (3.97 nA at ss_hot against 2.31 nA at tt). The spread from ff_cold to ss_hot stays
at 0.89 to 0.95 V, and with 180 um segments both crossing corners fall outside 1.35 to 1.95 V.
Not kept.
