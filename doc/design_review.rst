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
       gap 0, 25, 100 and 250 ns. Schematic core with the first cut's final inverters, gates driven through 25 kohm, at tt, make phase-gap (doc/phase_gap.md): gap 0 gives 1.760 V, 464 nW and 0.31 pC of backflow per period, and 250 ns gives 1.701 V, 604 nW (56% efficiency) and 2.47 pC, so the dead time is kept out of the design.
   * - R2
     - The pump parasitics cost 2.5 times their budget at 3% Cpar.
     - serious
     - Budget the line as 2N f (Cpar alpha Vin + Cbp Vin) with Cpar held at
       2%.
     - First cut: convert printed the core's supply current apart from the
       other blocks', and the sign-off run of the first cut (schematic, tt,
       0.40 V) gave 1325 nA for the core at 200 nA and 321 nA unloaded. A
       one-off run of the pump bench on the schematic core at tt and 230 kHz
       gave 234 nA of parasitic current against 240 nA from the formula. The
       extracted core renumbers its devices, so convert no longer splits the
       current; the pump bench prints the core's own input (iin_na).
   * - R3
     - At ss_cold and 0.60 V the ring runs at 86 to 90 kHz, 7 to 13% above
       its lower limit.
     - serious
     - Ring centred at 230 kHz at tt and 0.40 V, timed by 9 fF MIM
       capacitors, with a share of its bias that rises with vlo (R15).
     - oscillator_frequency at every corner for 0.40, 0.50 and 0.60 V.
       Clean-clone .ci/run (extracted core): 113.2 kHz at ss_cold, 0.40 V
       and 410.4 kHz at ff_hot, 0.40 V, 200 nA. The crossing ff, 0 C,
       rhigh at wcs, 0.60 V gives 95.6 kHz (``make crossings``).
   * - R4
     - A 40 pF reservoir droops 60 to 140 mV per clock edge, and the
       reference and ring would see it.
     - serious
     - A reservoir of about 70 pF of NMOS in inversion on vin, and the
       reference and ring on vlo behind an rhigh filter.
     - convert prints the pin ripple (pin_ripple_mv); the oscillator bench
       prints restorer transitions per ring period (transitions_per_period).
       Clean-clone .ci/run (extracted core), tt, 0.40 V, 200 nA: 25.1 mV of
       pin ripple. Two restorer transitions per ring period in all 41
       oscillator runs. An earlier count of 5 in 3 periods at ss_cold,
       0.35 V came from a window that opened on the ring's first swing out
       of its DC balance; the benches now start the ring with one edge.
   * - R5
     - The sign-off run takes about 30 minutes on 8 cores and over 100 on 2.
     - serious
     - Steady-state benches start from .ic at the expected node voltages,
       the startup bench stops where Vout passes 0.9 V.
     - .ci/run prints the wall time of each sign-off run; each bench's CPU
       time is in doc/bench_times.md. The clean-clone .ci/run of commit
       d724ad8 took 888 s of wall time and 81.9 CPU-minutes on 8 cores
       (see R16); that of commit 671bff8, with the model bench and the
       segmented limit stack, 2121 s and 189.3 CPU-minutes, over the budget
       (listed as open).
   * - R6
     - At start-up the pump pulls the pin to 0.22 to 0.34 V, below what a
       beta multiplier needs at ss_cold; the clock stops and Vout falls.
     - serious
     - The reference, ring, restorer and drivers run at the sagged pin less
       30 mV at the same corner, and the clock never stops once started.
     - startup prints pin_min_v, iref_min_pct and missed_periods at every
       corner, 0.35 V at 0 and 70 C, and 0.32 V. Clean-clone .ci/run
       (extracted core): lowest pin 0.247 V at ff_hot, 0.314 V at tt and
       0.359 V at ss_cold (0.40 V), 0.270 V at tt, 70 C, 0.35 V; Iref never
       below 90% of its final value after it first reaches it; no missed
       clock period in any run, the mismatch samples included.
   * - R7
     - A clock that starts late, or a phase held high, lifts Vout
       statically, and the load pulls it down again, so the period average
       falls.
     - serious
     - Both phases are held low until the ring has completed its first
       period; the load falls linearly to zero below 50 mV; the fall is
       measured from the start of the Vin edge.
     - startup prints vout_first_period_mv and vout_fall_mv at every corner
       and at 0.35 V. Clean-clone .ci/run (extracted core): vout stays
       below 5 uV until the first clock period in every run and never
       falls (first cut 9 to 40 uV before the first clock edge); see R18.
   * - R8
     - The core row at ff_hot has 30 to 60 mV of margin with 12 pF.
     - minor
     - 14 pF flying capacitors.
     - core_vout at ff_hot in signoff/malup_core.toml: 1.511 V on the
       extracted core in the clean-clone .ci/run.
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
     - ``make reverse`` writes doc/reverse_mode.md (one-off runs outside CI,
       extracted core with the committed wells, schematic core with the
       committed wells and with the well selectors). The output limit now
       bounds the store, so 100 nF starts at its upper threshold (1.766 V at
       tt, 1.885 V at ff_hot) or at 1.2 V, with the source stepped from
       0.40 V to 0 V or left open. On the extracted core the clock stops
       within 1.4 ms in every case but one, and over the last millisecond of
       10 ms the store loses 0.57 to 0.90 nA at tt (0.54 nA into the limit's
       detector at 1.766 V, 0.36 to 0.49 nA down the stage-4 switches) and
       20 to 22 nA at ff_hot, nearly all down the stage-4 switches. At
       ff_hot, 1.2 V, pin open the pump runs backwards and keeps the clock at
       544 kHz with vin at 0.226 V, draining 374 nA (first 1 ms only, 13
       CPU-minutes a millisecond). The source at 0 V stops the clock within
       a few microseconds. Against the same schematic core over the last
       millisecond of 10 ms, the well selectors cut the store current by 5
       to 9% at tt and by about 21% at ff_hot where the clock stops, and by
       1% over 1 ms where it runs, because the store's path starts at stage
       4, whose wells sit on vout in both forms. They slow start-up at
       ss_cold from 832 to 955 us (well-bias record), so the cell keeps the
       committed tie. The four cases whose clock still runs after 1 ms
       (ff_hot, 1.2 V, pin open in each well form, and tt, 1.2 V, pin open
       on the schematic core) were run for 1 ms only (listed as open).

Review of the first cut
-----------------------

The first cut was reread and its benches rerun (a whole .ci/run on a clean
clone and one-off bench runs). The findings below are covered by the test or
run in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R12
     - ss_cold, 0.40 V, 200 nA: both plates sit above half the pin for 3.5%
       of each period and neither is below a tenth of it for 7.1%, because
       the late NMOS gate edge comes through a two-high PMOS stack. At
       0.35 V the plates do not switch at all.
     - serious
     - The drive was rebuilt with logic NMOS at L = 0.3 um and PMOS at
       L = 0.2 um, with no PMOS in series. Each transition runs in one
       self-timed order: the old high plate's PMOS gate rises, its NMOS gate
       rises, and that same gate net opens the NMOS stack that pulls the new
       high plate's PMOS gate down. The final PMOS grew to 76u/0.3u.
     - The oscillator bench prints both_high_pct, neither_low_pct and
       both_low_pct. The rows phase_overlap and phase_float (at most 1% at
       every corner, 0.35 to 0.60 V, 0 and 200 nA) and their four mismatch
       rows judge them. In the sign-off run of the clean-clone .ci/run (extracted
       core): both plates are never above half the pin together, at every
       corner and in every sample; neither is below a tenth of it for at
       most 0.040% of the period; the plates swing 116.8 to 122.2% of the
       pin, 117.9% at ss_cold, 0.35 V. The dead time with both plates low is
       printed (both_low_pct) and stays under 1.5% except at ss_cold, 0.35 V
       (4.0%), where it is the final PMOS's own rise.
   * - R13
     - Start-up is current-limited: Vout rises linearly, 0.8 V/ms at ss_cold
       (0.78 V at 1.09 ms).
     - serious
     - The limiting device is the final inverter PMOS, which sits in
       subthreshold saturation at the sagged pin (core-alone runs at tt,
       0 C, 0.35 V: doubling it cuts the time to 0.9 V by 24%, doubling
       every stage PMOS by 5%, widening the stage-1 NMOS from 3 to 10 um by
       2%). The final PMOS is now 76u/0.3u (twice the first cut's current at ss
       and 0 C for the same off current), and nothing else was widened.
     - startup prints iout_rise_na, the mean output current while Vout
       climbs from 0.3 to 0.6 V. Clean-clone .ci/run: 249 nA at ss_cold and
       536 nA at tt; start-up at ss_cold 831 us and at tt, 0 C, 0.35 V
       723 us, above the 700 us aim (683 us before the plate clamps, whose
       release adds 40 us; listed as open);
       core_vout at ff_hot 1.511 V on the extracted core. With the output
       limit the clean-clone .ci/run of commit ea65ca2 gives 747 us there,
       the 24 us more being the limit's gate load on the ring's bias net.
       Three recorded attempts (doc/attempts/review_r13_*) reach 696.3 us in
       one-off runs on the extracted core, and the last is owed with a new
       settled-start pass at ff_hot (listed as open).
   * - R14
     - The pump PMOS wells sit on their own stage outputs, so the off switch
       gets no reverse body bias.
     - serious
     - A two-PMOS well selector (each well at the higher of its stage output
       and the next stage's opposite flying node) was built and compared
       with the conventional tie. The selector takes away the forward body
       bias that the conducting switch gets from the conventional tie, so
       start-up slows by 6 to 15% while efficiency gains under 1%. The cell
       keeps the conventional tie.
     - ``make well-bias`` writes the A/B record doc/well_bias.md (schematic
       core, pump bench): at tt, 230 kHz 1.760 against 1.759 V and 75.9
       against 76.2% core efficiency; start-up to 0.9 V at ss_cold 832
       against 955 us, with the first cut's final inverters (48u/0.2u PMOS).
       The peak p+/n-well forward bias is 0.30 V at start-up
       and 0.43 V at ff_hot, 0.60 V, where the kit's vertical PNP carries
       2.3e-5 pC to the substrate over the whole start.
   * - R15
     - The frequency spreads about 30% under mismatch; three of ten samples
       at ss_cold, 0.60 V fall below 80 kHz.
     - serious
     - The reference's unit NMOS is 25 um2, its loop mirrors 40 um2 and its
       output 50 um2; the ring's bias diodes, copies and starve devices are
       40 to 50 um2 at the first cut's W/L. The timing capacitance was
       re-centred between ss_cold at 0.60 V and ff_hot at 0.40 V. The larger
       reference needed a new start-up detector, which compares two copies of
       the unit NMOS across the resistor drop. The crossing ff, 0 C with the
       passives at wcs then ran at 67.6 kHz at 0.60 V, because the period
       goes as vlo over a current that does not rise with vlo. The ring now
       has 9 fF MIM timing capacitors, stronger stage inverters, and an
       eighth of the current of a 9.5 Mohm rhigh chain from vlo added beside
       each NMOS starve device, so its current rises with vlo.
     - The frequency sigma over the mismatch samples is in the README:
       1.5% at tt, 0.40 V, 200 nA and 1.6% at 0.60 V, unloaded (clean-clone
       .ci/run). ``make crossings`` runs ten samples at ss_cold, 0.60 V and at ff_hot,
       0.40 V, and the oscillator bench at ss, 70 C and ff, 0 C
       (doc/crossings.md, schematic ref, osc and drive, extracted core):
       ss_cold 0.60 V gives 123.6 to 128.8 kHz and ff_hot 0.40 V 399.6 to
       422.7 kHz over the ten samples (sigma 1.6% and 1.8%), and the
       crossing corners 95.6 to 379.7 kHz, 95.6 kHz at ff, 0 C, 0.60 V,
       unloaded.
   * - R16
     - The sign-off tolerances (abstol=1e-13, chgtol=1e-17) cost about 2.5
       times the CPU time.
     - serious
     - The device was not at fault. A Newton solve fails across a
       restorer edge, PSP has no limiting, and within ngspice's 100
       iterations the vector runs to NaN; ngspice then cuts the step from
       that NaN vector, so one failure ends the run. The default abstol and
       chgtol put the step-control floors at 1e-12 and 6e-11 A, far above
       the nanoampere currents, so the step never shrinks before an edge.
       The tight options bring both floors near 1e-13 A and stay; a looser
       chgtol (3e-17) saved nothing on convert. A second look with a
       probe of every Newton iteration found no single device: the solve
       that takes an edge in one 50 ns step overshoots first at the
       restorer's output and then at the drive's clkb, s1, c1 and u1, and
       three attempts with 10 to 30 fF on those nodes or on every inner
       node still stopped within 3 us at ff_hot (doc/failures.md). The CPU
       time was cut instead: convert runs 0.1 ms from a settled start (R22),
       the oscillator bench 38 us from the reference's own operating
       point, and reltol is 3e-4 (1e-3 stopped at ff_hot).
     - .ci/run prints its wall and CPU time. The clean-clone .ci/run of
       commit 63359dc, with the tracking ring and the plate clamps, took
       1317 s of wall time and 118.3 CPU-minutes on 8 cores while the
       crossing runs shared the machine, inside the 120 CPU-minute budget
       but with little to spare. Commit 45824ff, which changed only docs
       and the pending list, took 1080 s and 111.2 CPU-minutes with the
       machine to itself. The commit before the ring change took
       99.1 CPU-minutes (120.8 before the cuts above, 239 CPU-minutes for
       the sign-off run before the first cuts). The clean-clone .ci/run of
       commit 178f4ac, with the output limit, the return and limit benches
       and the settled starts, took 1462 s and 144.0 CPU-minutes, over the
       budget. Device evaluation is about nine tenths of each run, and
       Magic's netlist gives each finger of the core its own device (191
       against 25 in the schematic), so the macro's benches now simulate
       it with parallel fingers joined into one device with a multiplier
       (layout/join_fingers.py), which gives the same figures to four or
       five digits; start-up also stops where vout passes 0.9 V and the
       oscillator bench runs 38 us. The clean-clone .ci/run of commit d724ad8 took
       888 s and 81.9 CPU-minutes; doc/bench_times.md gives each bench of
       the clean-clone .ci/run of commit 671bff8.
   * - R17
     - Convert does not settle at ss_cold.
     - minor
     - Every stage starts just below the ss_cold step (0.8 of the pin less
       the load's drop), so vout rises into the window at every corner and
       the figure is a lower bound; vout_rise_mv prints the rise across the
       window. A one-off 1.5 ms run at ss_cold from that kind of start (not
       kept) still rose at 6 mV per 0.1 ms at 1.4 ms, at 1.513 V, heading
       for about 1.56 V.
     - vout_400 measured at every corner. Clean-clone .ci/run: 1.465 V at
       ss_cold, 1.669 V at tt and 1.647 V at ff_hot, each a lower bound that
       still rises by 5 to 27 mV across the window.
   * - R18
     - Vout falls 9 to 40 uV before the first clock edge, because the plates
       float up while the driver has too little supply to hold them.
     - minor
     - NMOS followers from vin, gated by a node that hangs from vin on a
       capacitor, lift all four gate nets with vin from the first millivolts
       of any ramp, and the final NMOS doubled. That left 1.1 to 7.6 uV, and
       even ideal gate drive leaves 3.3 uV at ss_cold, because the final
       PMOS's off current lifts the plates while vin is below about 0.1 V
       and their later fall pulls vout down through the flying capacitors.
       The plates are now core ports, and two NMOS clamps in the drive hold
       them at vss while held. The clamps' gate net hangs from vin on its own
       capacitor and, once the pump runs, is pumped below vss from plate 1,
       so the clamps do not leak while running. Clamps gated by rst alone met
       the row but cost 12 points of efficiency at ff_hot, 0.40 V.
     - startup_monotonic, startup_350_monotonic and
       startup_monotonic_mismatch. Clean-clone .ci/run (extracted core):
       no fall at any corner, at 0.35 V at 0 and 70 C, or in the ten
       samples (first cut 9 to 40 uV). At tt the efficiency is 50.5% and the
       unloaded input 320 nW, against 51.0% and 314 nW before the clamps
       (one-off convert runs).
   * - R19
     - The pump bench drives the core's gates from ideal pulse sources.
     - minor
     - Each of the four gates is driven from a pulse source with 20 ns
       edges through 25 kohm, the output resistance of the drive's output
       devices at tt and 0.40 V (23 to 31 kohm, measured on the device
       alone).
     - The pump bench of signoff/malup_core.toml: core_vout on the
       extracted core is 1.584 V at tt, 1.364 V at ss_cold and 1.511 V at
       ff_hot (signoff run of signoff/malup_core.toml in the clean-clone .ci/run).

Cases of a second reading of the plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S1
     - Drawn phase wiring and bottom plates of 1.2 pF per flying capacitor
       would drop efficiency to about 37% at tt while the schematic rows
       still print 56 to 65%.
     - serious
     - signoff/malup.toml gives malup_core its layout, so every row of the
       macro, convert included, simulates the extracted core with the other
       blocks on their schematics.
     - The README's table marks vout_typical, vout_400, vout_350 and
       efficiency as measured on the extracted core. The extracted plate
       buses carry 314 fF each to the substrate, 78 fF per flying
       capacitor. signoff's own table still labels those rows "schematic",
       which is listed as a tool item. Clean-clone .ci/run: vout_typical
       1.669 V, vout_400 at least 1.465 V, vout_350 at least 1.465 V and
       efficiency 50.5%, all on the extracted core.
   * - S2
     - After a dropout that empties Vout, charge left on the clock detector
       could leave the hold released, so a phase rises with Vin before the
       ring runs.
     - serious
     - The clock detector's node hangs from vin on a capacitor and sits at
       vin while held, so it follows any ramp and a drop to 0 V resets it;
       a leak returns it to vin when the clock stops.
     - The restart bench (Vin 0.40 V to 0 V until Vout is empty, then back)
       prints vout_fall_mv, judged by restart_monotonic at every corner;
       startup_monotonic_mismatch judges the ten start-up samples; the
       10 ms ramp is among the crossings. The first cut failed it at tt in
       a one-off run: Vout rose to 15 mV before the first clock edge and
       fell 0.34 mV.
       The ff_hot stop came from the deck: it stopped at the return and
       resumed, and resume wrote the .ic back into Newton's start. The deck
       now runs once and a bench timer ends it. Clean-clone .ci/run
       (extracted core): no fall at tt and ff_hot, 0.84 mV at ss_cold. An
       earlier reading put that down to plates floating up with the
       returning vin, and three changes to the rest were tried against it
       (doc/failures.md). At ss_cold the bench's
       extra drain empties vout while the upper stages still hold several
       hundred millivolts, and once the drain stops at the return that charge
       lifts vout by about 17 mV through the stage-4 PMOS, which the load
       drains before the hold releases the first plate edge. The hold itself
       stays closed until the clock has run. The row stays open at ss_cold
       with its figure. The 10 ms ramp at tt (doc/crossings.md) shows no
       fall, and Vout passes 0.9 V 8.03 ms after the ramp starts.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - S3
     - At ss, 70 C with best-case passives the limit trips at 2.30 V and
       unloaded vout peaks at 2.325 V.
     - serious
     - None kept after four attempts.
     - make crossings: limit_upper_crossing and vout_max_unloaded_crossing,
       out of reach.
   * - R20
     - The top stage latches whenever the store sits above what the input
       can reach: tt, unloaded, the source stepped from 0.60 to 0.40 V with
       vout at 2.92 V draws 4.28 uA at a pin of 0.314 V, and a 250 us
       dropout at ff_hot with vout at 2.74 V draws 15.5 uA.
     - serious
     - The output limit malup_lim: two long diode-connected PMOS and a
       short comparator PMOS from vout into four series units of the
       oscillator's bias diode, a first stage with a mirrored pull-up, and
       a Schmitt pull-up for the hysteresis. Its full output forces the
       clock detector's idle node to vin, so the drive closes the same hold
       as before the first clock period, and the pump resumes from the rest
       that start-up leaves once vout falls below the lower threshold.
     - The return bench (benches/return.sp), rows return_step and
       return_dropout at every corner. Without the limit it reproduces the
       case: 4.283 uA at a pin of 0.3143 V and vout 2.750 V at tt, and case
       (b) latched at every corner from a 1.95 V store (7.64 uA at ff_hot).
       With the limit
       (clean-clone .ci/run of commit d724ad8, extracted core): case (b) draws 0.11 uA at tt,
       0.05 uA at ss_cold and 0.45 uA at ff_hot while the limit holds the
       full store, and case (a) 1.16 uA at tt and 0.68 uA at ss_cold, the
       pump's normal draw at 0.35 V and 200 nA. Case (a) at ff_hot draws
       4.70 uA and stays open, out of reach for the limit (signoff/pending
       and the records in doc/attempts/).
       One-off return runs with an ideal comparator in place of the limit
       released at 1.74, 1.65 and 1.45 V and drew 4.63, 4.50 and 4.97 uA:
       the stages keep their 0.60 V charge through the hold (s1 0.89 V, s2
       1.25 V, s3 1.54 V), so at the first burst stage 1 latches with a1 at
       the pin and b1 at s1, whatever the release level, until the load has
       drained s3, s2 and s1 through vout about 320 us after the step. Holds
       that keep the pin up meet 2 uA only because the pump then delivers
       nothing (doc/failures.md). The fix is a core stage that cannot latch,
       owed with the next revision of the drawn core. At each hold both
       plates fall and stage 4's PMOS returns about 25 mV of vout into its
       flying capacitor, so the unloaded skip mode repeats every 37 to 50 us.
   * - R21
     - Nothing bounds vout: unloaded at 0.60 V it reaches 2.70 V at ff_hot
       and 2.92 V at tt.
     - serious
     - The output limit of R20.
     - vout_max_unloaded (convert at 0.60 V, unloaded, every corner):
       the peak over the first one or two limit cycles of a 0.1 ms run that
       starts at 1.70 V, 1.823 V at tt, 1.861 V at ss_cold and 1.941 V at ff_hot (clean-clone .ci/run of commit d724ad8, extracted core), against 2.0 V. The device-voltage rows on the start-up, restart and
       return benches (gate_oxide_*, drain_source_*) judge every core MOS
       against the SG13G2 Process Specification, sections 2.1 and 2.2
       (VGS at most 1.65 V, BVDSS at least 2.0 V NMOS and 2.2 V PMOS):
       at most 0.96 V on any gate and 0.96 V drain to source, on stage 1 after the return step at tt (clean-clone .ci/run of commit d724ad8, extracted core). Without the limit the latched case of R20 put
       0.77 V across the stage-4 devices, inside the ratings, so the
       reading that the ratings are exceeded is not borne out.
   * - R22
     - The figures of record are bounds: convert starts below every
       corner's steady state and reads a 0.25 ms window while vout still
       rises 5 to 27 mV.
     - serious
     - Each loaded point of the convert rows starts from a committed table
       (benches/steady_state_table.inc) made by ``make settle`` from long
       runs of the same deck at the same corner; the deck finds its
       temperature in a zero-length run and picks the entry. The window is
       80 us after a 20 us lead-in. Unloaded, the limit cycles the pump in
       about 50 us, and the window spans whole limit cycles.
     - convert prints vout_drift_mv, the signed drift from a straight line
       through clock-period (or limit-cycle) averages; rows settled_400,
       settled_350 and settled_unloaded hold it within 1 mV.
       The clean-clone .ci/run of commit d724ad8 (extracted core), after
       the table was remade for the present drive: -0.07 to +0.18 mV at
       every loaded point; at tt the settled figures are vout 1.7394 V and
       62.7% efficiency at 200 nA, where the bound before was 1.669 V and
       50.5%. Unloaded at 0.40 V the limit cycles the pump every 37 to 50
       us and the input power over four whole cycles is 198 nW (194.6 nW
       over 20 cycles in a one-off 1 ms run), but the cycle averages of
       vout scatter with a standard deviation of 4.5 mV and no trend, so
       settled_unloaded reads -4.99 mV. A window of whole cycles cannot
       resolve 1 mV without about 200 cycles, and a hold taken at a clock
       edge did not make the cycles repeat, so the row is out of reach
       (three records in doc/attempts/, signoff/pending).
   * - R23
     - clock_swing counts the plates' undershoot below vss and reads 118 to
       130%.
     - minor
     - The swing is taken between the settled high and low levels of each
       half period (the median of its middle half).
     - clock_swing at 0.35 and 0.60 V, every corner: 95.9% at ss_cold, 0.35 V to 100.8% at ss_cold, 0.60 V (clean-clone .ci/run of commit d724ad8), where it read 118 to 130%.
   * - R24
     - The plate clamps' gate net has no floor device and kick forward-biases
       its n+ junctions at ff_hot, 0.60 V.
     - minor
     - A diode-connected PMOS (16u/1u, its well on vin) returns the
       clamps' gate towards vss while vin is low. The drive is not drawn,
       so the guard ring around kick is owed with its layout.
     - The restart bench prints clamp_return_v and clamp_held_pct, the
       largest share of the pin that the clamps' gate reaches while the
       drive holds the plates: 81% at ff_hot, 67% at tt and 46% at
       ss_cold, where the gate is at -0.19 V when vin returns
       (clean-clone .ci/run of commit d724ad8; 10.6% and -0.33 V at ss_cold
       without the floor). A diode's current falls tenfold per 73 mV at ss,
       0 C, so a wider floor gains little, and the re-arm at ss_cold stays
       partial (signoff/pending). The kick node's junction
       current at ff_hot, 0.60 V (PSP operating-point ijs and ijd of
       xkickfloor and xkickpass, one-off oscillator run, schematic drive):
       peak 4.42 nA and mean 9.3 pA unloaded, peak 1.26 nA and mean 5.9 pA
       at 200 nA, with kick from -0.51 to +0.33 V.
       With the plate pull-downs and the clamp floor, one-off runs with
       extra saves give a peak of 4 pA and a mean of 0.5 pA (oscillator
       deck, ff_hot, 0.60 V, 200 nA, kick from -0.29 to +0.15 V) and a
       peak of 3 pA on the restart deck at ff_hot, 0.40 V.
