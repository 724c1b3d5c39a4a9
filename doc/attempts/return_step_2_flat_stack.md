# Return step, attempt 2: a detector stack with a flat threshold

The limit's threshold rises from 1.77 V at tt to 1.91 V at ff_hot, because its sink follows the
PTAT reference. A stack of 0.3 by 1000 um diodes flattens it to 1.77, 1.85 and 1.77 V at tt,
ss_cold and ff_hot in a DC sweep of the stack against its sink current. Its 3 pF of gate slows the
detector, so full switches twice on the limit bench's slow ramp and the hysteresis at ff_hot falls
to 10 mV (one-off limit runs, schematic). Not kept, and attempt 3 shows that a lower release alone
does not meet the row.
