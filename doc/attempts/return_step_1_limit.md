# Return step, attempt 1: the output limit as built

The limit holds the drive above its upper threshold and releases it below the lower one, through
the start-up hold. Case (a) of the return bench (source 0.60 to 0.35 V, vout at 1.95 V, 200 nA)
draws 1.16 uA at tt and 0.68 uA at ss_cold, but 4.70 uA at ff_hot with the pin at 0.256 V
(clean-clone .ci/run of commit d724ad8, extracted core; 4.58 uA in that of commit 178f4ac).
After the release the pump's first burst sags the pin and stage 1 latches, with a1 held at the pin
and b1 at s1, because s1 still holds the 0.89 V that it had at 0.60 V.
