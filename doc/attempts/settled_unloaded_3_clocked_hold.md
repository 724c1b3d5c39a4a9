# Settled unloaded point, attempt 3: a hold taken at a clock edge

Each cycle's average depends on where in the clock period the hold begins. A latch open while clk
is high sampled full, and idle was lifted only while clk was low, so every hold began at a falling
clk edge with the plates in the same state (one-off convert run, extracted core, drive changed on
a copy). The line read +0.96 mV over four cycles, but their averages still ranged from 1.719 to
1.725 V and the input power per cycle from 166 to 225 nW, because the burst that follows each
release still ends on a whole number of periods. The pass was chance. Not kept.
