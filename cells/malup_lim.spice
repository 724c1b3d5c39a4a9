.subckt malup_lim vin vout ibias full vss

* DETECTOR STACK
* Long narrow diodes at a third of Iref sit near their zero-temperature-coefficient bias, where
* the PTAT reference current offsets much of the process spread.
* Each diode is four devices in series on one gate and one well. The kit draws a 4 nm width
* error per device whatever its length, 2.7% of 0.15 um, which moved the threshold at ff, 70 C by
* 7.4 mV per sigma for each single 400 um diode, and four independent segments average it.
* The layout must draw each segment on its own active strip.

* upper diode
xpupper1 vout stack1 upper1 vout sg13_lv_pmos w=0.15u l=105u     ; 105 um, since 100 um segments sit 20 mV below the single diode at tt; 1.762 V at tt, 1.872 V at ff, 70 C, both at 0.40 V
xpupper2 upper1 stack1 upper2 vout sg13_lv_pmos w=0.15u l=105u   ; segment
xpupper3 upper2 stack1 upper3 vout sg13_lv_pmos w=0.15u l=105u   ; segment
xpupper4 upper3 stack1 stack1 vout sg13_lv_pmos w=0.15u l=105u   ; segment

* lower diode
xplower1 stack1 stack2 lower1 stack1 sg13_lv_pmos w=0.15u l=105u ; matches the upper diode
xplower2 lower1 stack2 lower2 stack1 sg13_lv_pmos w=0.15u l=105u ; segment
xplower3 lower2 stack2 lower3 stack1 sg13_lv_pmos w=0.15u l=105u ; segment
xplower4 lower3 stack2 stack2 stack1 sg13_lv_pmos w=0.15u l=105u ; segment

* sense
xpsense sense vss stack2 stack2 sg13_lv_pmos w=0.15u l=20u        ; short, else its channel charge holds sense up for tens of us once it leaves saturation

* SINK
* Four units of the oscillator's bias diode in series carry 1.25/4 Iref, a ratio that holds over
* the corners, unlike a single longer or narrower device.
xnsink1 sense ibias sink1 vss sg13_lv_nmos w=2.5u l=20u           ; unit of the bias diode
xnsink2 sink1 ibias sink2 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnsink3 sink2 ibias sink3 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnsink4 sink3 ibias vss vss sg13_lv_nmos w=2.5u l=20u             ; unit

* HYSTERESIS
* While full is low four more units in series sit beside the last one, so the sink carries
* 1.25/3.8 Iref, 5% more than while full is high.
xnhyst sink3 fullb hyst vss sg13_lv_nmos w=0.15u l=2u             ; switch, small gate load on fullb
xnsink5 hyst ibias hyst2 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnsink6 hyst2 ibias hyst3 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnsink7 hyst3 ibias hyst4 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnsink8 hyst4 ibias vss vss sg13_lv_nmos w=2.5u l=20u             ; unit

* PIN-SIDE BIAS
* Sixteen units give 0.08 Iref to the pull-ups' diode. Each pull-up of the first stage is two
* units of it and carries 0.16 Iref, so the stage trips where its pull-down carries that current,
* whatever the pin voltage.
xnbias1 pbias ibias bias1 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias2 bias1 ibias bias2 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias3 bias2 ibias bias3 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias4 bias3 ibias bias4 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias5 bias4 ibias bias5 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias6 bias5 ibias bias6 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias7 bias6 ibias bias7 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias8 bias7 ibias bias8 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias9 bias8 ibias bias9 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnbias10 bias9 ibias bias10 vss sg13_lv_nmos w=2.5u l=20u         ; unit
xnbias11 bias10 ibias bias11 vss sg13_lv_nmos w=2.5u l=20u        ; unit
xnbias12 bias11 ibias bias12 vss sg13_lv_nmos w=2.5u l=20u        ; unit
xnbias13 bias12 ibias bias13 vss sg13_lv_nmos w=2.5u l=20u        ; unit
xnbias14 bias13 ibias bias14 vss sg13_lv_nmos w=2.5u l=20u        ; unit
xnbias15 bias14 ibias bias15 vss sg13_lv_nmos w=2.5u l=20u        ; unit
xnbias16 bias15 ibias vss vss sg13_lv_nmos w=2.5u l=20u           ; unit
xpbias pbias pbias vin vin sg13_lv_pmos w=0.3u l=2u               ; diode at half the pull-ups' current, so this branch draws half as much from vin

* FIRST STAGE
* sense stands only 0.3 V above the sink's knee at ff, 70 C, so the pull-down is weak enough to
* trip above the knee there and still below the stack's headroom at ss, 0 C. sense can stand
* above vin while the pin is low, which the oxide tolerates. At ff, 70 C the trip still sits
* where sense moves slowly with vout, so the pull-up halves while full is high, which keeps
* 20 mV of hysteresis there.
xpfirst1 fullb pbias vin vin sg13_lv_pmos w=0.3u l=2u             ; two mirror units, 0.16 Iref
xpfirst2 fullb pbias vin vin sg13_lv_pmos w=0.3u l=2u             ; unit
xpschmitt1 fullb pbias schmitt vin sg13_lv_pmos w=0.3u l=2u       ; two units, 0.16 Iref more while full is low
xpschmitt2 fullb pbias schmitt vin sg13_lv_pmos w=0.3u l=2u       ; unit
xpswitch schmitt full vin vin sg13_lv_pmos w=0.3u l=0.5u          ; switch
xnfirst1 fullb sense first1 vss sg13_lv_nmos w=0.15u l=10u        ; three in series, an L of 30 um
xnfirst2 first1 sense first2 vss sg13_lv_nmos w=0.15u l=10u       ; as xnfirst1
xnfirst3 first2 sense vss vss sg13_lv_nmos w=0.15u l=10u          ; as xnfirst1

* OUTPUT
xpoutbias1 outtop pbias vin vin sg13_lv_pmos w=0.6u l=2u          ; with xpoutbias2, 0.3 Iref bounds the crowbar while fullb moves slowly
xpoutbias2 outtop pbias vin vin sg13_lv_pmos w=0.6u l=2u          ; as xpoutbias1
xpout full fullb outtop vin sg13_lv_pmos w=0.3u l=1u              ; drives one gate of the drive
xnout full fullb vss vss sg13_lv_nmos w=0.15u l=4u                ; long, so its leakage at ff, 70 C leaves full near vin

* WIRE LOADS
xwsense sense vss cparasitic c=1f
xwfullb fullb vss cparasitic c=1f

.ends malup_lim
