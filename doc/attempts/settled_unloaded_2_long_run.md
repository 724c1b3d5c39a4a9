# Settled unloaded point, attempt 2: 20 limit cycles in 1 ms

The same convert point run for 1 ms from the same start (one-off run, extracted core, commit
7ccb6f9) gives -4.7 mV over 20 limit cycles. The cycle averages of vout range from 1.709 to
1.723 V with a standard deviation of 4.5 mV and no trend (-0.16 mV over cycles 1 to 5, -5.0 mV
over cycles 5 to 10). The input power over the 20 cycles is 194.6 nW, against 206 nW over the
first four. A line through N cycles spreads by about 4.5 sqrt(12/N) mV, so a 1 mV reading needs
over 200 cycles, about 10 ms and two CPU-hours of this bench.
