# Restart monotonic, attempt 2: plate clamps gated by rst

NMOS clamps of 144u/1u from each plate to vss, gated by rst, gave 1.73 mV at ss_cold (one-off
restart run, extracted core) and cut the efficiency at ff_hot, 0.40 V, 200 nA from 38.4 to 26.0%,
because at rest their gate sits only 20 to 50 mV above vss. They act on the plates, not on the
charge left in the stages. Not kept in that form.
