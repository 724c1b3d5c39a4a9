# Restart monotonic, attempt 1: a stronger rest

The fall at ss_cold was first put down to the plates floating up with the returning vin. Wider
followers on the NMOS gate nets gave 1.68 mV and a 600 fF rst capacitor 1.86 mV (one-off restart runs at ss_cold, 0.40 V, 100 nA, extracted core, on the ring before
its tracking change). The rest does not reach the cause: when vin returns, a4 still holds 0.65 V
and s3 0.93 V, and that charge flows into the emptied vout through the stage-4 PMOS, lifting it by
about 17 mV before the load drains it again.
