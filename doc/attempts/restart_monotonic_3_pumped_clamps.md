# Restart monotonic, attempt 3: pumped plate clamps and their floor

The plate clamps' gate hangs from vin and is pumped below vss once the pump runs, and a diode floor
now returns it after a dropout. The fall at ss_cold is 0.84 mV with the pumped clamps and
0.757 mV with the floor and the plate pull-downs (clean-clone .ci/run of commit d724ad8, extracted
core); tt and ff_hot read 0. Like attempts 1 and 2 these act on the plates, so the rest of the fall
is the stages' charge flowing into vout, and a fix must drain the stages during a dropout.
