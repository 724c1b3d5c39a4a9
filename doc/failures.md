# Design failures

Each entry is a failure met while designing, with its cause and the fix.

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
logic stays at L = 0.13 um.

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
