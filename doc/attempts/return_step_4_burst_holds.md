# Return step, attempt 4: holds that keep the pin up

Holds were added to the ideal comparator of attempt 3, released at 1.88 and 1.85 V (one-off return
runs, ff_hot, as there). A hold while the pin is below 0.30 V drew 1.25 uA, a hold while vout
exceeds 5.3 times the pin 1.42 uA, and a hold below 0.27 V 1.29 uA with the pin at 0.32 V. In all
three s1 stayed at 0.90 V, stage 1 moved no charge, and vout fell by 101 to 122 mV across the
window, ending lower than with the limit as built. The row's figure was met by a pump that
delivered nothing. Not kept.
