# Review R13, attempt 2: a pulsed foot on the plate clamps' gate

In the copies of the start-up deck of commit 92ec8b5 named in attempt 1, the clamps' gate sits at
0.30 V when the drive releases. The diode foot brought it to 0.10 V about 20 us later, and the kick
pump took it below vss only at 263 us. Meanwhile the clamps carried a mean 770 nA from 150 to 200
us, half of the final PMOS's 1540 nA, and 69 nA from 200 to 300 us. With a current source that pulls
the gate to -0.05 V as soon as run rises, the start took 688.5 us against 723.0 us (copies of the
deck with the limit fed from an ideal copy of ibias, extracted core), so the release cost 34.5 us.

On top of attempt 1 we added the node drop, which hangs from vin on 800 fF like rst. A second foot
of 2u/2u gated by drop pulls clamp_mid to vss, and xdropfade (0.15u/30u, gated by run) lets drop
down to clamp_mid over about 25 us after the release, so that foot is off when the pump takes the
clamps below vss. xclampon went from 1u/0.3u to 1u/2u, which carries twice the current at a 0.31 V
gate at tt, 0 C for 1.2 times the off current at ff, 70 C (one-off DC runs of one device).

The start took 693.5 us (one-off start-up run at tt, 0 C, 0.35 V, extracted core), and 769.8 us
at ss_cold, 0.40 V (865 us in the clean-clone .ci/run of commit d724ad8). Convert at tt, 0.40 V,
200 nA gave 62.669% against 62.709% (one-off convert runs, extracted core, this cell and commit
92ec8b5). At ff_hot, 0.40 V, though, the ring ran at 469.9 kHz with 200 nA and 464.1 kHz
unloaded, against 452.9 and 446.9 kHz (one-off oscillator runs, schematic ring, extracted core).
boost_off comes from vin, which stands only a few millivolts above vlo, so the off PMOS switch of
attempt 1 passes 0.76 nA into ibias at ff, 70 C (one-off DC run of the switch), about 5% of it.
Not kept for that reason.
