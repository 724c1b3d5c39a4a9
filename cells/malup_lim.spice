.subckt malup_lim vin vout ibias full vss

* DETECTOR STACK
* Long narrow diodes at a third of Iref sit near their zero-temperature-coefficient bias, where
* the PTAT reference current offsets most of the process spread.
xpstack1 vout stack1 stack1 vout sg13_lv_pmos w=0.15u l=350u      ; W/L 1/2300 puts the upper threshold near 1.75 V at tt
xpstack2 stack1 stack2 stack2 stack1 sg13_lv_pmos w=0.15u l=350u  ; matches xpstack1
xpsense sense vss stack2 stack2 sg13_lv_pmos w=0.15u l=20u        ; short, so its channel charge does not hold sense up once it leaves saturation

* SINK
* Four units of the oscillator's bias diode in series carry 1.25/4 Iref, a ratio that holds over
* the corners, unlike a single longer or narrower device.
xnsink1 sense ibias sink1 vss sg13_lv_nmos w=2.5u l=20u           ; unit of the bias diode
xnsink2 sink1 ibias sink2 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnsink3 sink2 ibias sink3 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnsink4 sink3 ibias vss vss sg13_lv_nmos w=2.5u l=20u             ; unit

* HYSTERESIS
* While full is low a fifth unit doubles the last one, so the sink carries 1.25/3.5 Iref and
* the threshold sits higher than while full is high.
xnhyst sink3 fullb hyst vss sg13_lv_nmos w=0.5u l=0.5u            ; switch, far below the unit's resistance at the lowest pin
xnsink5 hyst ibias vss vss sg13_lv_nmos w=2.5u l=20u              ; unit

* OUTPUT
* sense can stand above vin while the pin is low, which the first inverter's oxide tolerates.
xpfirst fullb sense vin vin sg13_lv_pmos w=0.15u l=0.5u           ; small gate on sense, which only nanoamperes move
xnfirst fullb sense vss vss sg13_lv_nmos w=0.15u l=0.5u           ; as xpfirst
xpout full fullb vin vin sg13_lv_pmos w=0.3u l=0.13u              ; drives one gate of the drive
xnout full fullb vss vss sg13_lv_nmos w=0.15u l=0.13u             ; as xpout

* WIRE LOADS
xwsense sense vss cparasitic c=1f
xwfullb fullb vss cparasitic c=1f

.ends malup_lim
