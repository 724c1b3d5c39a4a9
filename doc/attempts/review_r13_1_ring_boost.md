# Review R13, attempt 1: a boost of the ring's bias while the drive holds

Start-up from 0.35 V at tt, 0 C took 746.8 us (one-off start-up run at tt, 0 C, 0.35 V, extracted
core, on commit 92ec8b5). Copies of that deck with more nodes saved show where the time goes.
- The reference's loop carries its final current by 80 us, but the ring's bias diode reaches 90%
  of its current only at 138.4 us. ibias carries the ring's seven bias units and the output
  limit's 24, about 1550 um2 of gate, and the 1.25 Iref of xpout takes 60 us to charge it.
- The ring therefore starts slow, with periods of 14.6, 11.1 and 8.4 us against 6.2 us settled,
  and the drive's hold releases only at 141.8 us, eight clock edges after the first.
- The limit itself never holds the drive (full stays under 10 mV) and draws under 0.5 nA from the
  pin and under 0.01 nA from vout. With the limit removed the start takes 722.8 us, and with its
  bias input fed from an ideal copy of ibias 723.0 us, so its whole cost is its gate load on ibias.

We added a copy of about 2 Iref from pgate (32u/0.3u in four fingers) that feeds ibias while the
drive's rst is high. The drive makes boost_off, the complement of rst, and the copy sits behind a
PMOS switch from vlo gated by it. rst stays low through the output limit's holds, so the limit's
thresholds never see the boost. The limit bench ties boost_off to vin.

The start took 715.6 us (one-off start-up run at tt, 0 C, 0.35 V, extracted core). The reference
reached 90% at 81.0 us and the first full clock period closed at 84.7 us (138.4 and 96.4 us
before), and the mean output current from 0.3 to 0.6 V of vout stayed at 255.0 nA (254.9 nA
before). This is still above 700 us, and the same switch later proved to leak into ibias at ff_hot
(attempt 2), so this form was not kept. Attempt 3 keeps the boost with a switch that does not leak.
