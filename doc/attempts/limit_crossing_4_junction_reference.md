# Limit at the crossing corners, attempt 4: a junction reference and a divided vout

The stack's spread comes from its MOS thresholds, about 0.1 V a device between ss and ff, so this
attempt built the reference from one MOS threshold and a junction and multiplied it instead. One
long PMOS diode (4 x 0.15 by 84 um) above a forward junction, the drain and source of a PMOS whose
well sits on vss, carried 1.25/8 Iref from a mirror on vout, and a PMOS pair compared it with two
thirds of vout from six equal PMOS diodes, each in its own well, with equal 1 pF MIM capacitors
beside them. While the pair's output was high, twelve units pulled two thirds of the branch current
out of the junction for the hysteresis, and an inverter on the pin turned the pair's output into
full. Ideal-bias sweeps first showed that one MOS threshold and the junction reach only about 1.2
V, which is why the divider multiplies the reference.

The threshold and hysteresis rows were met at every corner run. Limit bench, schematic, Vin 0.35
and 0.60 V:

| Corner | Upper threshold (V) | Hysteresis (mV) | Own current (nA) | Run |
|---|---|---|---|---|
| tt | 1.770, 1.787 | 62, 62 | 3.46, 3.76 | clean-clone .ci/run of commit 93d029f |
| ss_cold | 1.888, 1.907 | 81, 78 | 2.05, 2.31 | same |
| ff_hot | 1.680, 1.696 | 28, 30 | 10.9, 11.8 | same |
| ss_hot | 1.857, 1.882 | 83, 83 | 5.7, 6.2 | make crossings on commit 93d029f |
| ff_cold | 1.652, 1.666 | 47, 48 | 2.7, 3.0 | same |

Unloaded vout at 0.60 V peaked at 1.972 V at ss_cold and 1.941 V at ss_hot (the same runs, macro
with the extracted core). One-off limit runs at the skewed corners with typical passives
(schematic, vout ramped at 0.25 mV/us) gave 1.625 and 1.643 V at sf, 70 C and 1.741 and 1.758 V at
fs, 70 C.

The comparator that the divider needs is the weak part. Its tail carries 1.25/8 Iref, about a
nanoampere, and an LV NMOS at ff, 70 C leaks about as much at W/L 0.1 with its gate at vss, so its
loads and first stage had to be long and slow: it tripped 5 to 15 us after two thirds of vout passed
the reference on the pump's slope and released 23 to 79 us after (limit bench, schematic, the
same run), against -6 to +7 us and 15 to 22 us for the stack (clean-clone .ci/run of commit
5d45894). In the clean-clone .ci/run of commit 93d029f the macro then missed rows that
the stack meets:

- input_power_unloaded read 579 nW at tt, 0.40 V: from the convert deck's 1.70 V start vout rose
  to 1.786 V and the drive was never held within the 250 us window, so the window held one
  charging burst and no limit cycle;
- return_dropout read 3.12 uA at tt, with vout averaging 1.218 V from 300 to 400 us after the
  return;
- the oscillator bench at tt, 0.60 V, which starts vout at 0.75 V, saw one clock period because
  the limit held the drive; a latched state of the hysteresis loop, with the branch's copies short
  of headroom at that vout, is the suspected cause and was not run down;
- the model bench at ff_hot found no hold at 1.784 V from the limit bench's held state.

First cuts on the way also failed at ff, 70 C through leakage (a clamp from sense to the pin leaked
0.9 nA, a 0.15 by 2 um first-stage pull-down 4.4 nA, mirror loads of W/L 0.125 1.1 nA) and through
a hysteresis switch gated by full, whose high level is 93% of a 0.35 V pin there (6 mV of
hysteresis), all in one-off limit runs on the schematic. The reference principle holds the threshold inside 1.35 to 1.95 V at every corner run,
but a comparator fast and leak-proof enough at a nanoampere was not found. Not kept.
