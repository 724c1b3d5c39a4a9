# Settled unloaded point, attempt 1: whole limit cycles in the convert window

Unloaded at tt and 0.40 V the output limit cycles the pump every 37 to 50 us. The convert bench
reads its 0.25 ms window over whole limit cycles, from the first hold to the last, and fits a line
through the cycle averages of vout: +2.0 mV in the clean-clone .ci/run of commit 178f4ac and
-4.99 mV in that of commit d724ad8 (extracted core), over four cycles each, against 1 mV.
