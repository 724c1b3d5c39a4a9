# Design failures

Each entry is a failure met while designing, with its cause and the fix. Its figures come from
one-off runs on the schematic made while designing, unless the entry names another run.

## Core

**Vout collapsed at ss, 0 C, 80 kHz.** Vout fell steadily towards the pin voltage in the pump bench.
The final PMOS (60u/0.13u) is very weak at ss and 0 C, about 2.7 Mohm um at 0.38 V, and it carries
the transfer current of all four stages, so each plate crept up for several microseconds after its
edge. We changed the final PMOS to 48u/0.2u, which has the same gate charge and 2.2 times the current
there, and widened the pump PMOS from 20 to 30 um. The bench now settles near 1.26 V at that corner.

**Upper NMOS switches far weaker than planned.** The switch resistance of the stage-4 NMOS at a
source-bulk voltage of 1.42 V is 51 times its value at 0 V (tt, VGS 0.33 V), not the 0.07 to 0.13 V
threshold shift the plan assumed. Sizing each stage to the plan's settling rule would break the Cpar
budget, so the NMOS are sized to the budget instead (3, 10, 20 and 32 um). The transfer still settles
in about 0.7 us of the 2.17 us half period at tt, because the gate drive is highest at the start of
each transfer.

**Pump bench would not load as an include.** The title line was read as a device. In an included
file the first line is netlist, so the bench's title line starts with an asterisk.

**Start-up was current-limited.** Vout rose linearly during start-up, 0.8 V/ms at ss, 0 C. Core-alone
runs at tt, 0 C, 0.35 V found the final PMOS in subthreshold saturation: each plate reached 0.21 V
within 6% of the period and crept to 0.30 V over the rest of the half period. Doubling it cut the
time to 0.9 V by 24%, while doubling every stage PMOS gave 5% and widening the stage-1 NMOS from 3 to
10 um gave 2%. The final PMOS is now 76u/0.3u, which carries twice the first cut's current at ss and
0 C for the same off current.

**Well selectors slowed start-up.** Pump PMOS wells held at the higher of the stage output and the
next stage's opposite flying node sat about 0.14 V above the conducting switch's source, which took
away the forward body bias that the conventional tie gives, while every switch runs in subthreshold.
Start-up was 6 to 15% slower for under 1% of efficiency, so the wells stay on their stage outputs
(doc/well_bias.md).

**Pump bench read ss, 0 C 0.12 V high.** At ss and 0 C the stages take milliseconds to settle, and
the initial conditions were fitted to tt, so vout was still falling in the window. Each stage now
starts 100 mV below the tt fit, so every corner rises into the window and the figure is a lower
bound.

**Final PMOS fingers off the grid.** 76 um in 12 fingers gives 6.333 um fingers, which the drawn
core cannot place on the 5 nm grid (1872 off-grid contacts in DRC). The device is 16 fingers of
4.75 um.

## Reference and oscillator

**Filter capacitor leaked 26 nA.** The NMOS capacitor had its drain on vlo and its gate on vss, so it
was an off transistor. The gate now sits on vlo with source, drain and bulk on vss.

**Reference stuck near 0.4 nA.** With the resistor under the diode-connected wide NMOS, the
zero-current state is the stable one. The narrow unit device is now the diode and the resistor sits
in the source of the wide device.

**Ring at 566 kHz at ff, 70 C, 0.40 V.** The PMOS and NMOS bias diodes were so wide that at ff and
70 C the PMOS diode sat at 51 mV, below two thermal voltages, so it was not saturated and every
mirror copied about 1.22 times its current. The diodes and starving devices were narrowed and the
ring recentred, giving 419 kHz there. The cost is that Iref at a 0.26 V pin fell from 91% to 85% of
its value at 0.38 V.

**Clock edges of 530 ns at 0.26 V.** The Schmitt trigger's stacked NMOS at L = 0.13 um were too weak
deep in subthreshold. They are now L = 0.5 um, and the Schmitt PMOS went from 1 to 2 um, giving
178 ns.

**Start-up path kept injecting 0.5 nA at ff, 70 C.** The leakage pull-down on the sense node leaked
1.4 nA and balanced the Iref copy. It was shrunk to 0.15u/8u, which leaves about 0.1 nA.

**Frequency spread of 27% sigma under mismatch.** The subthreshold mirror and starve devices were 0.5
to 8 um2, where the kit's threshold mismatch (3.9 mV um for NMOS, 2.2 mV um for PMOS) is tens of
percent of current. They are now 25 to 50 um2 at the same W/L, which gives 2.2 to 3.1% sigma.

**Larger reference did not start at ss, 0 C.** About ten times more capacitance on ngate, and a
sense node that followed vlo during the ramp because the PMOS copy leaked more than the
leakage pull-down, kept the reference off for over 400 us at a 0.31 V pin. The start-up detector
now compares two copies of the unit NMOS, one with its source on the resistor, so the decision is a
ratio of matched devices with no leakage threshold.

**Current-comparing detector stayed balanced at zero current.** A detector comparing the PMOS mirror
current with the unit current read balanced in the zero-current state at ss, 0 C, because about
150 pA of gate tunnelling from pgate into ngate through the 200 um2 wide device kept the two equal.
The resistor-drop comparison replaced it.

**NMOS start device leaked 23 nA at ff, 70 C.** An NMOS pulling pgate, with its gate near 0 V and a
large W/L, leaked about Iref once the loop ran. A PMOS starter whose gate is pulled to vlo when the
loop runs leaves at most 0.36 nA.

**Ring at 67.6 kHz at ff, 0 C with rhigh at wcs.** The crossing run at 0.60 V put the ring below its
80 kHz limit, slower than ss_cold at the same voltage (89 kHz). The period goes as vlo over the
stage current, and the reference's current does not rise with vlo, so the ring is slowest at the
top of the input range. At ff the stages' PMOS and NMOS fought the starve devices over a wider swing,
and the NMOS gate timing capacitors grew from about 6 to 32 fF over that swing. The timing
capacitors are now 9 fF MIM, the stage inverters are stronger (4u/0.3u and 1.2u/0.5u), and an
eighth of the current of a 9.5 Mohm rhigh chain from vlo into a diode is added beside each NMOS
starve device, so the ring current rises with vlo. One-off oscillator runs (schematic ref, osc and
drive, extracted core): 95.3 kHz unloaded and 98.0 kHz at 200 nA at ff, 0 C, 0.60 V, and 113.3 to
406.4 kHz over the sign-off corners at 0.40 to 0.60 V. The cost is 313.6 nW unloaded and 51.0%
efficiency at tt, 0.40 V (293 nW and 52.6% before).

**Tracking copies took the whole chain current.** The first rebuild gave each starve device a copy
of the full 8u/21u tracking diode, so each took the chain's 31 nA against an Iref of 6.5 nA and
the ring ran at 424 kHz at ff, 0 C, 0.60 V. Each copy is now one 1u/21u finger of the diode.

**Wider bias diode ran the ring fast at ff, 70 C.** With the tracking share added, the first cut's
bias diode and starve size (5u/10u) gave 480 kHz at ff, 70 C, 0.40 V, 200 nA, too close to the
500 kHz limit for the mismatch spread. At 2.5u/20u, the same 50 um2, the ring gives 406 kHz there.

## Driver

**Clock detector too weak at 0.26 V.** Minimum-size switches could not fill the charge bucket within
a half period, so the hold took more than 18 periods. The switches are now L = 1 um with a 26 fF
bucket and 74 fF on the detect node.

**Hold never released at ff, 70 C.** An NMOS leak on the detect node drew 2.5 nA there, more than the
bucket delivers. The leak is now an off PMOS, which tracks the switches' leakage over corners.

**Dead time between the plates.** The first cut crossed with 15 to 20 ns of both-low time, because the
late pg-fall path was slower than the late ng-rise path. The gap gates, pre-drivers and pg output
NMOS were resized and the splitter's pass gate narrowed to 0.2 um.

**Long-channel logic broke the hold.** A trial with all driver devices at L = 0.3 um let a plate rise
to 70 mV at a 0.14 V pin, because the long NMOS's off current matched the PMOS on current there. The
logic stayed at L = 0.13 um in the first cut. The rebuilt drive below uses L = 0.3 NMOS and holds
the gate nets with NMOS followers from vin while the supply is low.

**Phases overlapped at ss, 0 C.** Both plates sat above half the pin for 3.5% of each period at
0.40 V, and at 0.35 V the plates did not switch at all. At ss, 0 C and 0.3 V an L = 0.13 NMOS carries
1.3 nA/um against 100 nA/um at L = 0.5, and a PMOS about 3 nA/um, while the gap logic was built from
L = 0.13 devices with PMOS stacks. The drive was rebuilt with logic NMOS at L = 0.3 and PMOS at
L = 0.2, no PMOS in series, every conditional edge on an NMOS stack, and one self-timed order per
transition taken from the gate nets themselves.

**Restart released the hold.** After a dropout that emptied vout, the first cut's detector released
13 us after Vin returned (at 0.10 V), long before the first clock edge, and a plate lifted vout from
2 to 54 mV at ss, 0 C. The detector node now hangs from vin on a capacitor and sits at vin while
held, so it follows any ramp and a drop to 0 V resets it.

**Plates floated up below 0.2 V of supply.** No PMOS can slew the gate nets as fast as a 50 us ramp
below about 0.15 V, so the plates rose by tens of millivolts and lifted vout. NMOS followers from vin,
gated by a node that hangs from vin on a capacitor, now lift all four gate nets with vin, and the
final NMOS doubled. The fall before the first clock edge dropped from 9 to 40 uV to 1.1 to 7.6 uV
(extracted core, clean-clone .ci/run), but not to zero. At ss, 0 C the plates still rose with vin
to 13 mV, a4 and b4 followed, and when the gate nets reached vin 26 to 32 us into the ramp the
plates fell to vss and pulled vout from +7.8 to -2.2 uV through the flying capacitors. Ideal gate
drive still leaves 3.3 uV there, so no drive change alone can meet the row.

**Wider followers fell short and leaked.** Followers of 24u on the NMOS gate nets and a 600 fF rst
capacitor cut the fall to 4.1 uV at ss, 0 C and 1.6 uV at tt, 0 C, 0.35 V, but their off current
while running cost 1.5 points of efficiency at ff, 70 C, 0.40 V, 200 nA. Not kept.

**Plate clamps gated by rst leaked while running.** NMOS clamps of 144u/1u from each plate to vss,
gated by rst, met every start-up point, but at ff, 70 C, 0.40 V, 200 nA the efficiency fell from
38.4 to 26.0%. At rest the clamp's gate sits only 20 to 50 mV above vss, where its current is
barely above its off current, so strength at rest and leak while running scale together. Two in
series, a longer L or wider fingers improve that ratio by 1.0 to 1.25 times, against the 4.5 times
that ff, 70 C needs. The clamps' gate net now hangs from vin on its own 5.4 pF and, once the pump
runs, is pumped below vss from plate 1 through a 3 pF capacitor and two NMOS diodes. At ff, 70 C
a gate at -0.15 V leaks 60 times less than at vss. Every start-up point then meets the row (one-off
start-up runs on the extracted core at ss, 0 C, ff, 70 C and tt at 0.40 V, and tt at 0 and 70 C
at 0.35 V). In the clean-clone .ci/run of commit 63359dc the efficiency at 0.40 V, 200 nA is 50.5%
at tt, against 51.0% with the tracking ring before the clamps, and 35.8% at ff, 70 C, against
38.4% with the first ring and no clamps (one-off runs). Convert starts the clamp gate at vss, so
part of the ff, 70 C loss is that start.

**Clamp release slowed start-up at ss, 0 C.** With a 1 pF pump capacitor the start at ss, 0 C took
1039 us. After the release the foot that pulls the clamp net to vss, gated by that net, stalled it
at 0.17 to 0.26 V, and the clamps held the plates at tens of millivolts for about 100 us, so the
plate pump could not take over. With a 3 pF pump capacitor and 2u diodes it took 997.5 us, and with
the foot widened from 2u to one 8u finger 831 us. The wider foot leaks more against the plate pump
while running, but at tt, 0.40 V, 200 nA the efficiency stays at 50.5% (convert runs with the
clamp gate started at vss, extracted core). At tt, 0 C, 0.35 V the start takes 723 us against 683 us
with the ring alone, and a 16u or 32u foot gives 708 or 705 us, so the foot is not what holds it.

**Restart fell 1.8 mV at ss, 0 C.** The restart row was first put down to plates floating up with
the returning vin, and a larger rest (wider phi_ng followers, a 600 fF rst capacitor) and plate
clamps were tried against it: 1.68, 1.86 and 1.73 mV. None reached the cause, which is charge left
in the pump. The bench empties vout through an extra 1 uA drain that stops when vin returns, and at
that moment a4 still holds 0.65 V and s3 0.93 V. That charge then flows into the empty vout, three
quarters through the stage-4 PMOS drain junction into its well on vout and the rest through the
channel, lifting vout to 17.5 mV, and the load drains it again before the hold releases the first
plate edge 80 us later (one-off restart runs at ss, 0 C, 0.40 V, 100 nA, extracted core, on the
ring before its tracking change). No change to the drive's rest reaches those nodes. With the
tracking ring and the pumped plate clamps the fall is 0.84 mV, and the row stays open.

## Benches

**Steady-state start scrambled the pump.** With `uic`, the internal node of each cap_cmim (behind its
55 mohm series resistor) starts at 0 V whatever the .ic says, so the flying capacitors started empty
and the pump dumped vout into them. The convert and oscillator benches drop `uic`, so the operating
point holds the .ic nodes and the capacitors start charged.

**Both plates low at the start lost 0.2 V.** An .ic with both plates low lets both stage-4 PMOS conduct
backwards from vout, the case of the design review's R1. The steady-state .ic starts plate 1 low and
plate 2 high with the driver's hold released.

**Timestep too small above 0.45 V and at ff, 70 C.** ngspice stopped with 'timestep too small' at
node vin whenever the restorer and the drivers switch in about a nanosecond: at 0.5 and 0.6 V, at ff
and 70 C, and in three of the ten mismatch samples of the tt start-up. Two causes added up. The inner
nodes of the regenerative stages (the Schmitt triggers and the gap logic) carried no wire load, so
they switched in picoseconds; and the default current and charge tolerances let the solver step
into those edges. We added 2 fF of estimated routing to every inner node of the reference, the
oscillator and the driver, and sign off with abstol=1e-13 and chgtol=1e-17. A smaller maximum step,
trap integration, KLU or larger wire loads alone did not cure it. The cost is run time: the convert
bench at ff and 70 C takes about 16 CPU-minutes.

**Convert at ss, 0 C did not settle in 0.6 ms.** Started from the node voltages that fit tt, vout
fell through the whole measurement window at ss and 0 C, so its figure was too high. The
steady-state start now sits well below the tt values, so that an unsettled vout rises and errs low,
and the measurement refuses a window across which vout falls by more than 2 mV. At ss, 0 C vout
still falls from the lower start (11.6 mV across the window), so that corner stays open until the
bench gets a start that holds below its steady state.

**Oscillator bench read a pin that was still settling.** With the low start of the convert bench the
pump draws extra current, the pin sits 20 to 30 mV low and the ring, whose frequency follows Iref
over Vin, ran fast: 505 kHz at ff, 70 C. The oscillator bench starts near the tt steady state
instead, and the ring's timing capacitors grew from 1.3 to 1.4 um wide, which gives 92.8 kHz at
ss, 0 C, 0.60 V and 427.9 kHz at ff, 70 C, 0.40 V.

**Tight tolerances still needed.** The sign-off options abstol=1e-13 and chgtol=1e-17 were meant to
go. Without them the oscillator bench at ff, 70 C, 0.60 V and convert at tt stop with a 6e-20 s step
at node vin. No device is at fault, and vin is named only because it is the first node of a vector
that has turned to NaN. A Newton solve fails across an edge of the ring's restorer, whose output
swings across the Schmitt's threshold from one iteration to the next and then jumps to -5 V; clk
follows at 50 V, and since PSP 103 has no limiting and ngspice allows 100 iterations in transient,
the vector grows to 1e8 V and the model returns NaN. ngspice then cuts the step eight times from
that NaN vector instead of the last accepted solution, so one failed solve ends the run. The
reference and ring alone fail the same way at restorer edges, but their vector stays within 0.75 V
and the retry succeeds; the drive's gates on clk carry the runaway further. Which runs stop is
chance: swapping two netlist lines or moving the source by 0.1 mV turns a stop into a clean run.
With the default abstol (1e-12 A) and chgtol (1e-14 C) the truncation-error floors are 1e-12 A and
6e-11 A at a 50 ns step, far above the nanoampere currents here, so the step stays at its maximum
into every edge. The tight options bring both floors near 1e-13 A, the step shrinks before each
edge and no solve fails. They stay, and the earlier reading (regenerative stages switching in
picoseconds) was wrong; the 2 fF wire loads remain as routing estimates only. abstol=1e-13 with
chgtol=3e-17 ran the four ff, 70 C oscillator points 12 to 21% faster, saves nothing on convert and
has no proven margin, so it is not used.

**Layout checks: grid and enclosure.** The first drawn core failed DRC where the Metal2 source bars
ended 15 nm past the outer Via1 (M2.c1) and where the gate poly bar left 20 nm around a contact of
the final PMOS (Cnt.d). The bars now run 0.1 um past the active edge and the poly bar 0.1 um beyond
the outer fingers.

**LVS refused the wire loads.** The schematic's cparasitic wire loads count as ideal elements in LVS.
They were removed once the core was drawn, and every row now simulates its extracted netlist.

**Convert lost its figures on the extracted core.** The convert deck probed the core's devices by
name (@n.xdut.xcore.xmp1...) for the core's own supply current, and the extracted netlist numbers
its devices anew, so every convert run ended in an error. The probes are gone; the core's input
current apart from the other blocks comes from the pump bench.

**The sign-off run took 239 CPU-minutes.** That was a whole signoff run of signoff/malup.toml with
the extracted core. Convert ran 0.6 ms, the oscillator bench 0.1 ms, and the tolerances could not be
loosened. Convert now runs 0.25 ms from a start below every corner, the
oscillator bench 50 us with two whole periods as the least window, and reltol is 3e-4. A 40 us
oscillator run failed at ss, 0 C, because the ring bias, started from initial conditions that fit
the tt reference, still settles for about 20 us there and the ring stalls for the first 10 us.

**Restart stops at ff, 70 C.** ngspice stopped with a timestep too small at node vin 5 ns after the
source started to return from 0 V, with every tolerance and source edge tried. The restart deck
stopped at the return and resumed, and resume writes the deck's .ic (the settled state before the
dropout: vout 1.85 V, the stages, run high, idle and rst low) back into the vector that Newton
starts from, while the circuit sits at a pin of 0.2 mV. Newton diverges from there as above. An
eight-device latch shows the same jump at resume whenever its deck has .ic or .nodeset. The deck
now runs once and a timer node in the bench ends the run 15 us after vout is back above 0.9 V. The
ff, 70 C restart then runs through and meets its row (one-off restart run, extracted core).

**The oscillator bench read an unsettled ring at ss, 0 C.** The settled benches forced the reference
and the ring bias to the first cut's tt node voltages (ngate 0.157 V) during the operating point. At
ss, 0 C the reference settles near 0.176 V, so the first two ring periods ran 57% and 8% long and
the 0.60 V unloaded figure read 89.1 kHz where the settled ring gives 93.3 kHz. Those nodes now
carry no initial condition, so the operating point puts the reference where it settles at each
corner and sample, and the ring's periods agree from the first one (one-off oscillator runs at
ss_cold, 0.60 V, unloaded, schematic ref, osc and drive with the extracted core). The bench now runs
42 us with a fixed 4 us settle instead of 50 us with 15 us.

**Ring stopped the solver from its balance point.** With the reference and ring bias left to the
operating point, the ring also sat at its DC balance, and at ff, 70 C, 0.60 V, 200 nA two of three
slightly moved starts stopped with a timestep too small at 0.7 to 0.9 us as the ring first left
that balance. The settled benches now start the ring alternately low and high with its one edge at
stage 1, and those starts run through. The count of 5 restorer transitions in 3 ring periods at
ss, 0 C, 0.35 V came from the same start: the window opened on the first swing out of the balance.
From the alternating start the count is 2 per period there (one-off oscillator run, 200 nA).

**Default tolerances stop at the first fast edge (second look at R16).** With the default abstol
and chgtol ngspice stopped with a timestep too small at the first clock edge on the oscillator,
convert, start-up and restart benches at ff, 70 C, on the oscillator at ss, 0 C, 0.60 V, and on
convert at tt after 20 us. A Verilog-A probe that draws no current and prints node voltages at
each Newton iteration (one-off copies of the decks, not kept) showed the mechanism. Before an edge
the step sits at the bench's 50 ns maximum, and the solve that crosses the edge in one step
overshoots: the restorer's output reaches 9.6 V in one iteration, then the drive's clkb, s1, c1
and u1 go to 3 to 5 V either side of the rails, the iterates wander for about 40 iterations and
become NaN, and ngspice cuts the step from that vector. The overshoot of a node goes as its drive
current times the step over its capacitance, so a wire load cannot hold it. Three attempts on the
whole macro at ff, 70 C with the default tolerances all stopped within 3 us: 10 fF on restore, pmid
and nmid (the overshoot moved to clkb and s1), 30 fF on those nodes, and 10 fF on every inner node
of the reference, ring and drive. Options that leave the circuit alone (trtol=1, maxord=1,
pivrel=1e-2, gmin=1e-15, itl4=5, either tight tolerance alone, reltol=1e-3 with both) stopped as
well; only a 2 ns maximum step ran, at twice the CPU time. The tight tolerances stay, because they
shrink the step before every edge. A deck with the reference, ring and core and the drive replaced by
static ties also stopped, at 7.28 us on a restorer edge, so the reference and ring alone do not
always recover as the entry above reads.

**Output limit, long comparator device.** The first detector's comparator PMOS was as long as the
stack (0.15 by 295 um). Its channel charge in triode held the sense node up, so on a 3 mV/us fall
the limit released only at 1.50 V (one-off limit bench run, schematic). The comparator is now 0.15 by 20 um.

**Output limit, plain first inverter.** An inverter from vin on the sense node tripped at a share of
vin, 59 mV of threshold change from 0.35 to 0.60 V, and drew up to 190 nA at ff, 70 C, 0.60 V (one-off limit bench runs, schematic). Its
pull-up is now a mirror of 0.16 Iref and its pull-down 30 um long, so the trip is a current
comparison.

**Output limit, start-up glitch.** fullb lagged vin during the 50 us start-up ramp, so full followed
vin to about 0.2 V (one-off limit bench runs, schematic). A 10 to 30 fF capacitor from fullb to vin removed it but slowed the release at
ss, 0 C to 30 to 46 us; the current-defined first stage leaves under 1.1% of the pin, except at
ss, 0 C, where full is left at about 0.1 V from before the ramp.

**Output limit, hysteresis at ff, 70 C.** Switching part of the sink alone gave 3 to 9 mV of
hysteresis at ff, 70 C, because the trip sits near the sink's saturation knee there. A second
pull-up of the first stage, switched off while full is high, gives 25 to 28 mV there and 40 to
45 mV at tt and ss, 0 C (limit bench, schematic, in the clean-clone .ci/run of commit 178f4ac).

**Output limit, one sink device.** A single long or narrow NMOS as the sink gave ratios to Iref of
0.29 to 0.60 (2.5 by 160 um) and 0.12 to 0.37 (0.3 by 20 um) across the corners (one-off
probe runs, schematic). The sink is four
series units of the oscillator's bias diode.

**Return bench started from zero.** The return deck started the drive released with vout at 1.95 V,
above the output limit. The operating point could not meet both (singular matrix at
xdut.xosc.rtrack1, gmin and source stepping failed), so ngspice started the run from zero and the
bench read an empty store. The deck now starts the drive held, as the limit holds it there.

**Return bench, inverted dropout.** The first return deck's dropout source rose to 0.8 V instead
of falling to 0 V, because ngspice reads `{dropout > 0 ? -after : 0}` as +after. It is written
`0 - after`.

**Oscillator bench with the limit.** Started at the tt steady state, vout sits above the limit at
0.50 and 0.60 V, so the drive is held and the plates stop. The deck now starts vout at most
3.0 - 3.75 Vin (1.50 V at 0.40 V, 0.75 V at 0.60 V), where the pump runs for the whole window and
the pin sags while it charges vout, as in each burst of the limit's skip mode.

## Output limit after a weaker source

**Return step at ff_hot, lower release.** The limit was replaced by an ideal comparator with 30 mV
of hysteresis in one-off return runs (ff_hot, source 0.60 to 0.35 V, 200 nA, no dropout, extracted
core). Releases at 1.74, 1.65 and 1.45 V gave 4.63, 4.50 and 4.97 uA of pin current in the window,
against 4.56 uA with the present limit. Each release sags the pin to 0.24 to 0.26 V within 20 us,
and the pump latches until vout has drained to about 1.45 V. The release from 1.45 V, below what
the pump holds at 0.35 V, latches as well, because the stages keep their 0.60 V pattern through the
hold: s1 0.89 V, s2 1.25 V and s3 1.54 V at the release, s3 above vout, and s1 fell 20 mV in 260 us
of hold. The latch sits in stage 1: a1 stays at the pin and b1 at s1 (0.94 V) while the plates
swing, and it ends only when the load has drained s3, s2 and then s1 through vout, about 320 us
after the step, whatever the release level. A flatter threshold over temperature therefore cannot
meet the row, and none was built.

**Return step at ff_hot, burst holds.** Holds that keep the pin up were added to the same comparator
at 1.88 and 1.85 V (one-off return runs, ff_hot, as above). A hold while the pin is below 0.30 V
(release above 0.32 V) gave 1.25 uA, and a hold while vout exceeds 5.3 times the pin (release below
5.1 times) gave 1.42 uA, with the plates reaching only 0.28 V. A hold below 0.27 V (release above
0.33 V) lets the pump run with the pin at 0.32 V and gives 1.29 uA. In all three stage 1 still moves
no charge (s1 stays at 0.90 V), vout falls through the window (mean 1.370, 1.385 and 1.375 V, 101 to
122 mV across it) and ends lower than with the present limit (1.33 V against 1.47 V at 420 us in the
last), so the row's figure is met by a pump that does not deliver. Not kept.

**Limit current, bias branch.** The pull-ups' diode carried 0.16 Iref from vin. It now carries
0.08 Iref from sixteen units, and each pull-up is two mirror units, which leaves the thresholds
as they were and gives 4.55 nA at tt, 0.60 V (5.1 nA before) and 15.3 nA at ff_hot, 0.60 V
(16.7 nA before) (limit bench, schematic, one-off runs on this change). ff_hot stays above 5 nA,
because the sink alone takes 0.31 Iref from vout there (5.2 nA).

## Plate drive at ff, 70 C and the clamp floor

**Low plate lifted by the pump's burst at ff, 70 C.** The oscillator bench starts vout at 0.75 V at
0.60 V, and at ff, 70 C the pump's charging burst sags the pin to 0.38 V at each edge. When a plate
rises, that burst flows through the other plate's NMOS, which held the low plate at about 15% of the
pin for 40 ns, so neither plate was below a tenth of the pin for 2.30% of the period with 200 nA and
2.24% unloaded (clean-clone .ci/run of commit 178f4ac, extracted core). The falling edge itself
takes 2 ns; the plateau is the NMOS's resistance under the burst. A second NMOS of 24u/0.3u on each
plate in the drive, gated by the same net, brings the plateau to 7.2% of the pin and the share to 0%
at both points (oscillator runs at ff_hot, 0.60 V, 200 nA and unloaded, extracted core). A 16u
helper also gave 0% but left the plateau at 9.2% of the pin, too little margin for the mismatch
rows, and was not kept. At tt, 0.40 V, 200 nA the 24u helper adds 6.6 nW of input and takes the
efficiency from 64.07 to 63.24% (convert at tt, extracted core). That run starts from the
settled-start table made before the change, and vout drifts by -1.35 mV across its window, so the
table needs a new pass. At ff, 70 C the helper's off current, about 106 nA at 0.35 V while its plate
is high (as much as the core's NMOS), costs more: at 0.40 V, 200 nA the input rises from 862.7 to
893.2 nW, vout falls from 1.6758 to 1.6677 V and still drifts by -7.1 mV, and the efficiency falls
from 38.8 to 37.3% (convert at ff_hot, extracted core, the same table).

**Clamp net left below vss after a dropout at ss, 0 C.** A dropout couples the clamps' gate net
below vss by the pin it leaves, and at ss, 0 C only off currents brought it back, so it sat at
-0.33 V when vin returned and reached 10.6% of the pin while held (restart bench at ss_cold, 0.40 V,
100 nA, extracted core). A diode-connected PMOS of 16u/1u from vss, its well on vin, lifts it to
-0.19 V in the 250 us dropout, and the gate reaches 46% of the pin while held (67% at tt, 81% at
ff_hot). A diode recovers the net only logarithmically in time and width, and this one's current
falls tenfold per 73 mV at ss, 0 C (DC sweep of the device), so a wider one gains little. The floor carries 3.3 nA while running at ff, 70 C,
0.60 V, 200 nA and moves the pumped clamp level by 6 mV (one-off oscillator runs, extracted core).

## Settled figures

**Settled unloaded point, skip-mode scatter.** settled_unloaded reads +2.0 mV at tt, 0.40 V,
unloaded (clean-clone .ci/run of commit 178f4ac, extracted core), against 1 mV. The output limit
cycles the pump every 37 to 50 us, and each cycle's average vout depends on where in the clock
period the hold began and how many periods the next burst needs. We tried three ways of reading a
settled value, all on the extracted core at tt, 0.40 V, unloaded.
- Five cycles in the 0.25 ms window (the CI bench): +2.0 mV.
- 20 cycles in 1 ms (one-off convert run from the same start): -4.7 mV. The cycle averages range
  from 1.709 to 1.723 V with a standard deviation of 4.5 mV and no trend (-0.16 mV over cycles 1
  to 5, -5.0 mV over cycles 5 to 10), and the input power over the 20 cycles is 194.6 nW against
  206 nW over the first four. A line through N cycles has a spread of about 4.5 sqrt(12/N) mV, so
  a 1 mV reading needs over 200 cycles, about 10 ms and two CPU-hours.
- A hold taken only at a falling clk edge (a latch open while clk is high samples full, and idle
  is lifted only while clk is low), so that every hold stops the pump at the same plate state:
  +0.96 mV over four cycles (one-off convert run, schematic drive), but the cycle averages still
  range from 1.719 to 1.725 V and the input power per cycle from 166 to 225 nW, so the pass is
  chance. Not kept.
The skip mode's cycle-to-cycle scatter is larger than the row's window can resolve, so the row
stays unmet with these three records.

## Bench run time

**Longer maximum step on the restart bench.** A 1 us maximum step in place of 50 ns cut the
restart run at ff_hot from 42,000 to 11,700 timepoints, but the ring never started after the
return. With steps that long the solver kept the circuit at its balance point for the whole
1.1 ms, and the post script found no full-swing clock period (one-off restart run at ff_hot,
0.40 V, 100 nA, extracted core). Not kept, and every bench that starts the ring keeps 50 ns.

**Longer maximum step on the start-up bench.** A 200 ns maximum step took 28,007 timepoints in
place of 29,106 for the tt start-up at 0.40 V and no less CPU time. Between clock edges the
truncation error already holds the step near 85 ns, and each edge takes about 190 steps under
10 ns. t_vout_us moved from 305.067 to 305.142 us and t_osc_us from 64.847 to 64.840 us (one-off
start-up runs at tt, 0.40 V, 100 nA, extracted core). Not kept.

**Wider limit ramp in every run.** With vout ramped from 1.2 to 2.6 V, and the settling ramp from
1.3 to 2.45 V, the limit deck runs 14 ms in place of 5 ms and took 76 CPU-s at tt, 0.35 V with its
200 ns maximum step, against 18 s. Longer steps stopped with a timestep too small at node vin on a
falling ramp as the limit released. A 1 us step stopped at ss_hot, 0.60 V and ff_cold, 0.35 V,
and with 70 pF added on the pin in 5 of 20 mismatch samples at tt and ff_hot, 0.40 V. A 500 ns step
stopped at tt, 0.40 V, and with the 70 pF in one of ten samples there (one-off limit runs,
schematic). The ramp's levels are
therefore parameters that the deck prints for the post script. The sign-off runs keep 1.5 to
2.05 V at 200 ns and read as before, and the crossing runs set 1.2 to 2.6 V.

**KLU on the benches with an operating point.** Device evaluation takes about 91% of the CPU time
(oscillator bench at tt, 0.40 V, 200 nA: 36.6 of 40.0 s in matrix load), so the linear solver
can save little. In runs side by side KLU saved 1.4% on the oscillator bench at ff_hot, 0.40 V,
200 nA, moved both_low_pct from 0.3830 to 0.3835 there, and reached its operating point through
gmin stepping after a singular matrix at xdut.xdrv.s2, where the default solver converged at
once (one-off oscillator runs, extracted core). It is kept only on the start-up bench, which starts
from uic and saved 3.8% there.

**Bench times stopped at the model bench.** make bench-times read each run's time from its run.sp
and run.log, and stopped at the model bench, a command bench whose folders hold command.log.cmd and
command.log instead, so doc/bench_times.md kept an older run. It now times a command bench from its
command to its log's last line, which is its CPU time, since its ngspice runs go one after another.

## Joined core netlist

**Magic's netlist through the macro's configuration.** Once signoff/malup.toml names the joined
netlist as the core's extraction, `signoff extract` on that configuration writes the joined netlist
back into build/extracted/malup_core.spice in place of Magic's, so the generator would have read its
own output. The Makefile therefore extracts through signoff/malup_core.toml, which stays on Magic's
netlist, and copies it to build/magic/ before joining.

**Joined fingers as one multi-finger device.** Joining each group into one device with ng set to its
finger count takes the kit's multi-finger model, which divides the outer fringe capacitance by ng.
For eight NMOS fingers of 4 by 0.5 um at tt the gate capacitance fell from 51.5 to 40.3 fF at 0 V
and from 154.4 to 143.3 fF at 0.4 V (one-off AC runs of one device). On the convert bench at tt,
0.40 V, 200 nA vout rose from 1.7418 to 1.7448 V, the efficiency from 63.26 to 63.97% and the drift
from -1.34 to +1.09 mV (one-off convert runs, extracted core as Magic wrote it and joined). Not
kept. The generator writes a multiplier m with the mean areas and perimeters instead, which gave
1.7418 V, 63.26% and -1.34 mV at the same point.

## Real-number model

**Pump characterised from an ideal pin.** The first model bench held the pin with an ideal source
and vout with another, and took the pump's output line from two vout levels at each pin. At tt,
with the pin at 0.3699 V and vout at 1.7394 V, the pump delivered 135.5 nA, where the macro behind
20 kohm at the same mean pin and vout delivers 200 nA; the same run with the pin behind 20 kohm
from 0.40 V gave 193.8 nA (one-off runs, extracted core). The line so taken put the model 36 mV low
at the agreement point. The bench now feeds the macro from the harvester behind 20 kohm at four
source levels, as the benches do, and fits the pump's law to the mean pin that each run gives. The
fitted stage gain comes out at 1.0 to 1.2, above the ideal 1, for the same reason.

**Straight output line.** With a constant switch drop and resistance the fitted gain went to 1.41
and the vout residuals to 75 mV at tt, because the pump's current rises faster with the pin than
a straight line through the pin allows. A switch resistance that falls exponentially with the pin,
as the gate drive of the cross-coupled switches does, brought the residuals under 35 mV at tt.

**Clock as a quadratic in the pin.** The clock peaks near 0.37 V at tt and falls steadily with the
pin at ff_hot, and a quadratic over 0.28 to 0.60 V missed the clock at the agreement point by 4.4%
at tt. A cubic misses it by 0.3%.

**Reference at rest.** At ss_cold with a 0.50 V source the operating point found the reference at
rest, with ibias at 5 mV, and its start-up path lifted it only after 45 us, so the held run saw
three clock edges. Each run now starts the reference's bias at 0.2 V. Started with the output
limit's flag already high, the held runs also saw the limit let go while its detector settled, so
vout now rises through the threshold in 10 us from a running pump, and the run reads the clock
periods after the limit has held.

## Output limit current at ff, 70 C

**Pull-downs at zero gate voltage.** At ff, 70 C an LV NMOS of 0.15 by 20 um conducts 0.64 nA with
its gate at vss and 0.6 V across it, and 5.8 nA with 0.1 V on the gate (one-off DC runs of one
device). Ten times the length gives only a sixth of the current. Once the limit's copies were cut
to a few tenths of a nanoampere to fit 5 nA at ff_hot, that leakage set the switch there. With
three copies of 0.02 Iref on the output, full stayed at 0.09 V in two of ten mismatch samples at
ff_hot, 0.60 V, and with five the hysteresis there fell to -1.7 mV (one-off limit runs, schematic).
Not kept.

**Long sense device on a small sink.** With the sink at 1.25/12 Iref, a sense device of 0.15 by
250 um raised the threshold to 1.79 V at tt, but its channel charge held sense up, and on the
3 mV/us fall the limit did not release above 1.50 V at tt, 0.35 V and at ss_cold (one-off limit
runs, schematic). Not kept.

**Sense device in the vout well.** The body effect of a vout well on the sense device raised the
threshold without length, but after the bench's dropout its drain junction left sense at about
0.2 V with vout empty and the sink unbiased, so full rose to 99 to 100% of the pin when vin
returned (one-off limit runs at tt, 0.35 V and ss_cold, 0.35 V, schematic). Not kept.

**Long stack on the pump's slope.** With two 1000 um diodes in their own wells and the sink at
1.25/10 Iref, the charge that the stack's nodes take on the 3 mV/us leg drained into sense after
it. At tt, 0.35 V the limit tripped at 1.660 V, released at 1.671 V and tripped again at 1.748 V on
the settling ramp (one-off limit run, schematic). Putting the lower diode in the vout well lifted
the threshold to 1.793 V and ended the chatter, but that cell failed at ff_hot as above. The
three attempts at the limit's own current are recorded in its row.

## Reverse-mode bench

**A run cut into slices.** The first reverse-mode deck ran its 10 ms in slices of 0.25 ms, with
`stop when time > t` and `resume` in the control block, so that a run could end once it held too
many timepoints. Three to ten resumes of each run stopped with a timestep too small at node vin
just past a slice's end (0.250005 ms, 0.500005 ms and so on, at tt, extracted core), and ngspice
then started the transient again from zero, so each run repeated its first slices and the saved device currents held
their operating-point values throughout (one-off reverse runs at tt, committed wells). Not kept.
Each run is now one transient of a fixed length, chosen from a 1 ms run of the same case.

**Operating point at the upper threshold.** With the committed wells on the schematic core, the
store at 1.766 V and the source at 0 V or open, every step of ngspice's operating point (gmin and
source stepping) failed at tt, and its transient operating point then dropped the starting
voltages: vout started at 0.027 V instead of 1.766 V (one-off reverse runs, schematic core). The
10 ms runs of the well selectors at tt failed the same way, although their 1 ms runs had
converged. At that level the limit sits at its trip point, and the operating points that did
converge (extracted core, well selectors, ff_hot) put its first stage output fullb at 7 to 20 mV.
The script refuses a run whose vout does not start at the store's level, and it now runs the first
2 us of each case at the upper threshold alone; where the operating point fails there, the run
holds fullb at 0 V during the operating point, which then converges. Kept.

## Output limit threshold under mismatch

**Upper threshold at 1.956 V in one sample.** At ff_hot, 0.60 V sample 7 of ten read 1.9557 V
against the 1.95 V of limit_upper, with the nominal point at 1.9106 V (one-off limit run, schematic,
10 samples). No row judges mismatch at 0.60 V. To find the cause we moved one device at a time at
ff_hot, 0.60 V, its threshold voltage by its kit sigma or its width by 4 nm, and read the upper
threshold on a shortened limit deck that ramps vout from 1.60 or 1.70 V to 2.00 V and back at 0.25
mV/us (one-off runs, schematic). Each stack diode's width moved it by 7.4 mV. The current level came
next, 7.4 mV for the bench's stand-in for the oscillator's bias diode, 6.5 mV for the reference's
diode and 3.8 mV for its unit NMOS. The sink units gave 1.3 to 2.3 mV each, the output pull-down 2.6
mV and the sense device 2.0 mV, while every device of the first stage, its pull-downs and its
pull-ups included, gave under 1 mV. These add to 16.1 mV in quadrature, against a sigma of 20 mV
over the ten samples. Weighing sample 7's own draws by these figures predicts 1.952 V, and 39.7 mV
of its excess comes from the two diodes, drawn 3.2 and 2.2 sigma narrow. The kit draws a 4 nm width
error per device whatever its length, 2.7% of a 0.15 um diode, and the diodes run well above
weak inversion, where the threshold follows their strength closely.

**Wider stack diodes.** 0.2 by 540 um diodes, the same W/L, cut the spread to 13 mV, but their area
couples vout's slope into sense, so on the pump's slope the limit tripped 63 to 80 mV below its
settled threshold at tt and ss_cold (one-off limit runs, schematic), as the record "Limit mismatch
at 0.60 V, attempt 1" gives. Not kept.

**Split stack diodes.** Each diode is now four 0.15 by 105 um devices in series on one gate and one
well, which average their width errors. In the kit's models four 100 um segments conduct more than
one 400 um device and took the threshold 14 to 34 mV lower ("Limit mismatch at 0.60 V, attempt 2"),
which put the trip on the pump's slope at tt below the loaded vout, so the segments are 105 um. Over
ten samples the upper threshold now reads 1.888 to 1.919 V at ff_hot, 0.60 V and 1.862 to 1.893 V at
ff_hot, 0.40 V, the hysteresis stays at 23.4 mV or more and the current within 1 pA of the previous
cell (one-off limit runs, schematic). The reference current's share, about 11 mV of sigma at ff_hot,
comes from outside the cell and remains. The layout must draw each segment on its own active strip.

## Output limit at the crossing corners

**Threshold at 2.30 V at ss, 70 C with best-case passives.** The limit bench ramped vout only to
2.05 V, so a higher threshold gave an error rather than a figure, and the crossing record was made
before the limit existed. With the ramp carried to 2.6 V the upper threshold reads 2.246 and
2.297 V at ss_hot (Vin 0.35 and 0.60 V) and 1.371 and 1.396 V at ff_cold, and the unloaded macro at
0.60 V peaks at 2.325 V at ss_hot (make crossings, limit schematic, macro with the extracted core).
The threshold is the drop of the PMOS stack at 0.31 Iref. It rises with slow PMOS thresholds and
with temperature, and Iref rises with best-case rhigh, so at the crossing corners, where these add,
the threshold spans 1.37 to 2.30 V against 1.75 to 1.90 V at the sign-off corners. At a fixed
current the two stack diodes alone spread by 0.355 V between ss and ff at 70 C, and the threshold
must stay above the running vout at tt (1.740 V) and ff_hot (1.659 V) yet under 1.95 V at ss_hot,
which leaves about 0.26 V. Three attempts (doc/attempts/limit_crossing_1 to _3) did not close it: the
stack without the comparator's threshold, an ideal bias that does not follow rhigh, and a sink that
follows the NMOS threshold. The cell is unchanged, and both crossing rows are listed as out of
reach. A threshold this tight over the crossings needs a reference whose voltage does not follow
the MOS thresholds.

**Junction reference, fourth attempt.** One long PMOS diode above a forward junction (a PMOS drain
and source in a well on vss) at 1.25/8 Iref, compared on a PMOS pair with two thirds of vout from
six equal PMOS diodes and MIM capacitors, held the upper threshold at 1.680 to 1.907 V over the
sign-off corners and 1.652 to 1.882 V at the crossing corners (limit bench, schematic), and
unloaded vout under 1.972 V (macro, extracted core), both from the clean-clone .ci/run and make
crossings of commit 93d029f. The comparator carries about a
nanoampere, as much as an LV NMOS leaks at ff, 70 C with its gate at vss, and every short device on
its output failed there first: a clamp from sense to the pin (0.9 nA, the threshold 60 mV low), a
0.15 by 2 um pull-down (4.4 nA, fullb low below the threshold), mirror loads of W/L 0.125 (all of
the pair's current) and a hysteresis switch gated by full (6 mV of hysteresis), all in one-off
limit runs on the schematic. Other first cuts failed in the same runs and in one-off start-up and
convert runs (macro, extracted core): the mirror's top unit saw 1.81 V gate to drain with the
reference off and vout at 2.1 V, mended by a cascode with its gate at half of vout; 48 full units
on the reference's output slowed its start at ss_cold (t_vout 896 against 865 us) and a floating
chain of them coupled 55 pA into vout as ibias rose, a 4.6 uV fall that startup_monotonic counts,
mended by half units; half units in the vout mirror lowered the threshold by 31 mV at tt and by
6 mV at ff_hot, so the mirror kept full units; and a PMOS first stage with a half-unit pull-down took 18 to
37 us to trip, so unloaded vout at ss_cold, 0.60 V peaked at 2.049 V, mended by an inverter with a
bounded pull-up. With long devices it tripped 5 to 15 us and released 23 to 79 us late (limit
bench, schematic, clean-clone .ci/run of commit 93d029f), and the macro then missed input_power_unloaded
(579 nW at tt), return_dropout (3.12 uA at tt) and the oscillator bench at tt, 0.60 V, where the
limit held the drive from a 0.75 V start. The cell went back to the stack
(doc/attempts/limit_crossing_4_junction_reference.md).

**Oscillator bench above the threshold at ff, 0 C.** At ff_cold and 0.35 V the oscillator bench
starts vout at 1.69 V, which is above the limit's threshold there (1.371 V), so the limit held the
drive, no plate switched, and every oscillator row of the crossing run read as not measured (make
crossings). The deck now puts its start ceiling vtop on a node, so that a run can set it, and that
crossing run starts vout at 1.25 V. Started there, the pump charges vout harder than from the
sign-off start, and at ss_hot, 0.35 V, 200 nA a start at 1.20 V read a plate swing of 91.9% against
97.2% from the sign-off start (one-off oscillator runs, extracted core), so only the ff_cold run
starts lower.

## Drawing the core twice at once

**Fault build lost the kit's via module.** A .ci/run failed with malup_core SIGNOFF FAIL: the
build of the pump_capacitors fault stopped in the kit's PCell library with "No such file or
directory: /tmp/via_stack_code_pre.py", so the fault was not built and counted as no catch. The
library writes each preprocessed module to the temporary folder under a fixed name and deletes it
once loaded, and signoff builds its two faults side by side, so one drawing deleted the other's
file. Six drawings started at once in separate copies failed 5 times in 12 with the old command.
make's drawing command now gives each drawing a temporary folder of its own under build/tmp, and 18
such drawings, six at a time, all ended without error.
