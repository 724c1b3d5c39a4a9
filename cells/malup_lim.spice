.subckt malup_lim vin vout ibias full vss

* DETECTOR STACK
* Long narrow diodes at a third of Iref sit near their zero-temperature-coefficient bias, where
* the PTAT reference current offsets much of the process spread.
xpstack1 vout stack1 stack1 vout sg13_lv_pmos w=0.15u l=335u      ; W/L 1/2200 keeps the upper threshold under 1.95 V at ff, 70 C
xpstack2 stack1 stack2 stack2 stack1 sg13_lv_pmos w=0.15u l=335u  ; matches xpstack1
xpsense sense vss stack2 stack2 sg13_lv_pmos w=0.15u l=20u        ; short, else its channel charge holds sense up for tens of us once it leaves saturation

* SINK
* Four units of the oscillator's bias diode in series carry 1.25/4 Iref, a ratio that holds over
* the corners, unlike a single longer or narrower device.
xnsink1 sense ibias sink1 vss sg13_lv_nmos w=2.5u l=20u           ; unit of the bias diode
xnsink2 sink1 ibias sink2 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnsink3 sink2 ibias sink3 vss sg13_lv_nmos w=2.5u l=20u           ; unit
xnsink4 sink3 ibias vss vss sg13_lv_nmos w=2.5u l=20u             ; unit

* HYSTERESIS
* While full is low two more units in series sit beside the last one, so the sink carries
* 1.25/3.67 Iref and the threshold stands about 30 mV higher than while full is high.
xnhyst sink3 fullb hyst vss sg13_lv_nmos w=0.15u l=0.5u           ; switch, small gate load on fullb
xnsink5 hyst ibias hyst2 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnsink6 hyst2 ibias vss vss sg13_lv_nmos w=2.5u l=20u             ; unit

* OUTPUT
* sense can stand above vin while the pin is low, which the oxide tolerates. It climbs slowly
* through the first inverter's threshold, so the pull-down is starved by two sink units.
xpfirst fullb sense vin vin sg13_lv_pmos w=0.15u l=1u             ; releases within 20 us at ss, 0 C, 0.35 V
xnfirst fullb sense starve1 vss sg13_lv_nmos w=0.15u l=2u         ; small gate on sense, long against leakage at ff, 70 C
xnstarve1 starve1 ibias starve2 vss sg13_lv_nmos w=2.5u l=20u     ; unit, with xnstarve2 limits the pull-down to 0.6 Iref
xnstarve2 starve2 ibias vss vss sg13_lv_nmos w=2.5u l=20u         ; unit
xcfullb vin fullb cap_cmim w=2.5u l=2.5u                          ; holds fullb at vin while the pin ramps up, so full stays low
xpout full fullb vin vin sg13_lv_pmos w=0.3u l=0.5u               ; drives one gate of the drive
xnout full fullb vss vss sg13_lv_nmos w=0.3u l=0.5u               ; as xpout

* WIRE LOADS
xwsense sense vss cparasitic c=1f
xwfullb fullb vss cparasitic c=1f
xwstarve1 starve1 vss cparasitic c=1f

.ends malup_lim
