# Review R13, attempt 3: the boost behind a switch that cannot leak into ibias

Attempt 2 with the boost's switch rebuilt. A PMOS from vlo, gated by boost_off, still cuts the copy
off, and its off current now ends in vss through an NMOS that holds the copy's drain at vss while
the drive runs. A second PMOS, also gated by boost_off, joins that drain to ibias. While the drive
runs its gate sits at vin and both of its ends at or below ibias, so it stands 0.15 V or more
above them. In the reference, ring and limit alone at ff, 70 C, 0.40 V, with boost_off at vin, the
ring's bias diode settles at 18.06 nA, against 18.61 nA with the switch of attempts 1 and 2 and
18.02 nA without a boost (one-off transient runs of those three blocks, schematic).

The start took 696.3 us (one-off start-up run at tt, 0 C, 0.35 V, extracted core), with the
reference at 90% at 83.8 us, the first full clock period at 86.4 us and 254.7 nA of mean output
current from 0.3 to 0.6 V. A copy of that deck with more nodes saved shows the drive's hold
releasing at 114.6 us (141.8 us before), the ring's bias current at up to 16.7 nA during the hold
and 7.25 nA after it, and the clamps' gate at 0.10 V 5 us after the release, below 0.02 V at
165 us and below vss at 202 us (231 and 263 us before). From 100 to 300 us the clamps take 17.3 pC
of plate charge against 58.2 pC before.

Checks, all one-off runs with the extracted core, against the same runs of commit 92ec8b5 or the
clean-clone .ci/run of commit d724ad8 where named:
- Start-up at ss_cold, 0.40 V, 100 nA: 773.9 us (865 us in the CI run), 249.5 nA from 0.3 to 0.6 V
  (249 nA), no fall.
- Start-up at tt, 70 C, 0.35 V: 302.1 us (315 us in the CI run), no fall.
- Convert at tt, 0.40 V, 200 nA: 62.696% (62.709%), vout 1.7394 V (1.7394 V), 554.88 nW
  (554.76 nW), drift +0.02 mV, so the settled-start table still holds there.
- Oscillator at ff_hot, 0.40 V: 453.9 kHz with 200 nA and 447.7 kHz unloaded (452.9 and
  446.9 kHz), both plates never above half the pin together and never both off a tenth of it.
- Limit bench at ff_hot (schematic limit and reference): upper threshold 1.8781 and 1.9125 V
  (1.8770 and 1.9106 V), hysteresis 25.3 and 28.4 mV (the same), current 14.30 and 15.31 nA
  (14.27 and 15.26 nA) at 0.35 and 0.60 V.
- Restart at ss_cold, 0.40 V: a fall of 0.479 mV (0.757 mV in the CI run) and the clamps' gate
  at 45% of the pin while held (46%).
- Convert at tt, 0.35 V, 100 nA: 57.379% (57.381%) at 0 C and 37.085% (37.218%) at 70 C, vout
  1.5642 V (1.5645 V) there, and at ss_cold, 0.40 V, 200 nA 1.5322 V with a drift of -0.07 mV.
- Convert at ff_hot, 0.40 V, 200 nA: 36.20% (36.45%), vout 1.6576 V (1.6588 V), 915.75 nW
  (910.23 nW) and a drift of -1.13 mV (+0.18 mV), so the settled-start table is stale at that
  point. Without the second foot the same run gives 911.65 nW and -0.13 mV, and without the boost's
  switches 915.74 nW (copies of the deck), so the cost is the second foot's off current while the
  pump holds the clamps' gate below vss.

Not in the cells yet. The start is under 700 us at tt, 0 C, 0.35 V with 3.7 us to spare, and
ss_cold starts 91 us sooner. The costs are a quarter of a point of efficiency at ff_hot and a tenth
of a point at tt, 70 C, where no row judges efficiency, and 1 to 2 mV on the limit's thresholds at
ff_hot. The change needs a new `make settle` pass for the table's ff_hot entry before it can go in,
because settled_400 would fail there without it.
