Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case,
and the plan was fixed before the circuits were drawn. The last column names
the test or run that covers the finding and what it has given so far; a run
not yet built says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - A dead time of about 250 ns between the phases at tt, 0.40 V, 200 nA:
       both PMOS of a stage conduct backwards while both plates are low, and
       both NMOS while both are high. Efficiency falls to about 38%.
     - serious
     - Complementary phases with matched tapers and no dead time between
       them. The non-overlap sits inside each final inverter as
       break-before-make gate drives.
     - ``make phase-gap``: pump bench at tt with the real final inverters,
       gap 0, 25, 100 and 250 ns. Schematic core at tt, make phase-gap (doc/phase_gap.md): gap 0 gives 1.762 V, 462 nW and 0.26 pC of backflow per period, and 250 ns gives 1.701 V, 605 nW (56% efficiency) and 2.48 pC, so the dead time is kept out of the design.
   * - R2
     - The pump parasitics cost 2.5 times their budget at 3% Cpar.
     - serious
     - Budget the line as 2N f (Cpar alpha Vin + Cbp Vin) with Cpar held at
       2%.
     - convert at tt, 0 and 200 nA, prints the core's supply current apart
       (core_na) beside the other blocks' (others_na). Schematic, sign-off run of make test, tt, 0.40 V: the core draws 1325 nA at 200 nA (1000 nA of pump input, the rest parasitic and the last of the settling charge) and 321 nA unloaded. A one-off run of the pump bench on the schematic core at tt and 230 kHz (benches/pump.sp, outside CI), settled, gives 234 nA of parasitic current against 240 nA from the formula.
   * - R3
     - At ss_cold and 0.60 V the ring runs at 86 to 90 kHz, 7 to 13% above
       its lower limit.
     - serious
     - Ring centred at 230 kHz at tt and 0.40 V, timed by MOS gate
       capacitance.
     - oscillator_frequency at every corner for 0.40, 0.50 and 0.60 V.
       Schematic, sign-off run of make test: 92.8 kHz at ss_cold, 0.60 V and 427.9 kHz at ff_hot, 0.40 V, 200 nA, 16% and 14% inside the limits. The crossing run is not done yet.
   * - R4
     - A 40 pF reservoir droops 60 to 140 mV per clock edge, and the
       reference and ring would see it.
     - serious
     - A reservoir of about 70 pF of NMOS in inversion on vin, and the
       reference and ring on vlo behind an rhigh filter.
     - convert prints the pin ripple (pin_ripple_mv); the oscillator bench
       prints restorer transitions per ring period (transitions_per_period).
       Schematic, sign-off run of make test, tt, 0.40 V, 200 nA: 21.8 mV of pin ripple, and exactly two restorer transitions per ring period at every corner and voltage run.
   * - R5
     - The sign-off run takes about 30 minutes on 8 cores and over 100 on 2.
     - serious
     - Steady-state benches start from .ic at the expected node voltages,
       the startup bench stops a few periods after Vout passes 0.9 V.
     - .ci/run prints the wall time of each sign-off run; each bench's CPU
       time at tt is in the table below. A whole .ci/run took 28 to 30 minutes on 8 cores (about 200 CPU-minutes, so about 100 minutes on 2 cores), near the 30-minute aim. doc/bench_times.md lists each bench.
   * - R6
     - At start-up the pump pulls the pin to 0.22 to 0.34 V, below what a
       beta multiplier needs at ss_cold; the clock stops and Vout falls.
     - serious
     - The reference, ring, restorer and drivers run at the sagged pin less
       30 mV at the same corner, and the clock never stops once started.
     - startup prints pin_min_v, iref_min_pct and missed_periods at every
       corner, 0.35 V at 0 and 70 C, and 0.32 V. Schematic, sign-off run of make test: lowest pin 0.326 V at tt and 0.371 V at ss_cold (0.40 V), Iref never below 90% of its final value, no missed clock period at any corner. At ss_cold vout reaches only 0.78 V in 1.09 ms, an open row.
   * - R7
     - A clock that starts late, or a phase held high, lifts Vout
       statically, and the load pulls it down again, so the period average
       falls.
     - serious
     - Both phases are held low until the ring has completed its first
       period; the load falls linearly to zero below 50 mV; the fall is
       measured from the start of the Vin edge.
     - startup prints vout_first_period_mv and vout_fall_mv at every corner
       and at 0.35 V. Schematic, sign-off run of make test: vout stays below 0.1 mV until the first clock period at every corner, but falls by 0.009 to 0.040 mV before the first clock edge, because the plates float up while the driver has too little supply to hold them. startup_monotonic is open.
   * - R8
     - The core row at ff_hot has 30 to 60 mV of margin with 12 pF.
     - minor
     - 14 pF flying capacitors.
     - core_vout at ff_hot, in the core's own configuration, not built yet.
   * - R9
     - The stage-4 NMOS has about 0.27 V of drive at ss_cold with 0.07 to
       0.13 V of body effect.
     - minor
     - Each stage sized at its own drive and source-bulk bias at ss_cold.
     - Stage-4 NMOS on-resistance at ss_cold, VGS 0.27 V, VSB 1.0 V. A
       one-off deck of the device alone (not kept) gives 1.01 Mohm at VSB
       1.0 V, 3.98 Mohm at 1.42 V and 20.2 kohm at 0 V, so the body effect
       costs about 50 times in resistance, not 0.1 V of threshold. The
       stage still settles because its gate drive is highest at the start
       of each transfer, and core_vout holds at ss_cold (1.225 V, schematic).
   * - R10
     - No static node above the last stage's high plate, well ties raise
       abs(Vth) by 30 mV, and the p+/n-well junctions forward bias at
       start-up.
     - minor
     - The last well on vout, each PMOS sized with its well bias, start-up
       substrate current counted.
     - Start-up of the core at ff_hot, 0.60 V, in ``make well-bias``
       (doc/well_bias.md, schematic core): 5.2 uA of mean vss current over
       the 100 us start, mostly plate discharge, a peak p+/n-well forward
       bias of 0.43 V at the stage-4 drain, and 2.3e-5 pC of substrate
       charge through the kit's vertical PNP.
   * - R11
     - With the harvester lost the pump runs backwards from a charged store.
     - minor
     - The reverse mode is stated in the datasheet from a measurement.
     - 100 nF at 3.0 V and 1.45 V, source stepped to 0 V and to open, 10
       ms, outside CI; not run yet.
