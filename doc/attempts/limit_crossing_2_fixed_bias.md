# Limit at the crossing corners, attempt 2: a bias that does not follow rhigh

The issue at ss_hot is partly the sink current, which is a share of Iref and so rises with
temperature and with best-case rhigh. Before building a second reference inside the limit we asked
what any bias could give. Two diode-connected stacks, from vout into a node held at 0.1 V, were
biased in two ideal ways at each corner: by a constant current, the same at every corner, and by a
current that holds the diodes at the inversion level they have at tt, which is what a
specific-current reference built from the same devices would do. The inversion level was read
from the stack's own V(4I) - V(I) against kT/q. The current was set for 1.77 V at tt. One-off DC
sweeps of the bare stack, schematic.

| Stack, bias | Current at tt | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| present diodes, constant | 4.94 nA | 1.770 | 1.895 | 1.626 | 1.981 | 1.573 |
| present diodes, fixed inversion | 4.97 nA | 1.772 | 1.831 | 1.776 | 2.001 | 1.538 |
| 1 by 100 um segments x 5, constant | 24.0 nA | 1.770 | 1.886 | 1.599 | 1.935 | 1.606 |
| 1 by 100 um segments x 10, fixed inversion | 15.9 nA | 1.769 | 1.738 | 1.912 | 1.942 | 1.631 |

A constant current leaves the threshold spread of the devices themselves. Between ss and ff at
70 C that is 0.355 V for the present diodes, so ss_hot stays above 1.95 V while ff_hot already
falls below the 1.659 V that the macro holds at ff_hot, 0.40 V and 200 nA (vout_400), where the limit
must stay open. A fixed inversion level takes out the part that comes from the devices' strength
and leaves 0.225 V between ss and ff at 70 C, but it makes the overdrive proportional to absolute
temperature, and the threshold at tt rises from 1.700 V at 0 C to 1.897 V at 70 C. Only 1 um wide
segments reach 1.942 V at ss_hot, 0.35 V, and then at 15.9 nA, three times the 5 nA of
limit_current, with 1000 um2 of gate a diode. Neither bias was built as a circuit, since the ideal
ones already miss. Not kept.
