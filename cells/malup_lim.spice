.subckt malup_lim vin vout ibias full vss

* VOUT MIRROR
* The units run from the reference's output and carry 1.25/16 Iref out of a PMOS diode on vout.
xpmirror mirror mirror vout vout sg13_lv_pmos w=1u l=20u            ; weak inversion, 20 um2 for matching
xncascode mirror div3 mirrortop vss sg13_lv_nmos w=1u l=1u          ; gate at half of vout, so no unit sees over 1.0 V gate to drain when the reference is off
xnmirror1 mirrortop ibias mirror1 vss sg13_lv_nmos w=2.5u l=20u    ; unit of the bias diode
xnmirror2 mirror1 ibias mirror2 vss sg13_lv_nmos w=2.5u l=20u      ; unit
xnmirror3 mirror2 ibias mirror3 vss sg13_lv_nmos w=2.5u l=20u      ; unit
xnmirror4 mirror3 ibias mirror4 vss sg13_lv_nmos w=2.5u l=20u      ; unit
xnmirror5 mirror4 ibias mirror5 vss sg13_lv_nmos w=2.5u l=20u      ; unit
xnmirror6 mirror5 ibias mirror6 vss sg13_lv_nmos w=2.5u l=20u      ; unit
xnmirror7 mirror6 ibias mirror7 vss sg13_lv_nmos w=2.5u l=20u      ; unit
xnmirror8 mirror7 ibias mirror8 vss sg13_lv_nmos w=2.5u l=20u      ; unit
xnmirror9 mirror8 ibias mirror9 vss sg13_lv_nmos w=2.5u l=20u      ; unit
xnmirror10 mirror9 ibias mirror10 vss sg13_lv_nmos w=2.5u l=20u    ; unit
xnmirror11 mirror10 ibias mirror11 vss sg13_lv_nmos w=2.5u l=20u   ; unit
xnmirror12 mirror11 ibias mirror12 vss sg13_lv_nmos w=2.5u l=20u   ; unit
xnmirror13 mirror12 ibias mirror13 vss sg13_lv_nmos w=2.5u l=20u   ; unit
xnmirror14 mirror13 ibias mirror14 vss sg13_lv_nmos w=2.5u l=20u   ; unit
xnmirror15 mirror14 ibias mirror15 vss sg13_lv_nmos w=2.5u l=20u   ; unit
xnmirror16 mirror15 ibias vss vss sg13_lv_nmos w=2.5u l=20u        ; unit
xpref1 ref mirror vout vout sg13_lv_pmos w=1u l=20u               ; two copies, 1.25/8 Iref
xpref2 ref mirror vout vout sg13_lv_pmos w=1u l=20u               ; copy
xptail1 tail mirror vout vout sg13_lv_pmos w=1u l=20u             ; two copies, 1.25/8 Iref
xptail2 tail mirror vout vout sg13_lv_pmos w=1u l=20u             ; copy

* REFERENCE BRANCH
* ref is one long PMOS diode above a forward junction, so it holds a single MOS threshold. The
* junction's fall with temperature offsets the rise of the diode's overdrive at the PTAT current,
* and ref spans about 0.16 V over the sign-off and crossing corners. The junction is the drain and
* source of a PMOS whose well sits on vss, so the parasitic PNP's collector current also ends there.
xprefdiode1 ref junction refdiode1 ref sg13_lv_pmos w=0.15u l=84u  ; four segments, 84 um puts the threshold at 1.78 V at tt
xprefdiode2 refdiode1 junction refdiode2 ref sg13_lv_pmos w=0.15u l=84u ; segment
xprefdiode3 refdiode2 junction refdiode3 ref sg13_lv_pmos w=0.15u l=84u ; segment
xprefdiode4 refdiode3 junction junction ref sg13_lv_pmos w=0.15u l=84u  ; segment
xpjunction junction junction junction vss sg13_lv_pmos w=0.3u l=0.5u ; junction, channel off

* HYSTERESIS
* While sense is high, twelve units pull two thirds of the branch current out of the junction, so
* ref falls by kT/q ln 3 and the threshold by 1.5 times that.
xnhyst junction sense hyst vss sg13_lv_nmos w=0.15u l=20u          ; switch, long, so that it leaks little at ff, 70 C while sense is low
xnhyst1 hyst ibias hyst1 vss sg13_lv_nmos w=2.5u l=20u             ; unit of the bias diode
xnhyst2 hyst1 ibias hyst2 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnhyst3 hyst2 ibias hyst3 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnhyst4 hyst3 ibias hyst4 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnhyst5 hyst4 ibias hyst5 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnhyst6 hyst5 ibias hyst6 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnhyst7 hyst6 ibias hyst7 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnhyst8 hyst7 ibias hyst8 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnhyst9 hyst8 ibias hyst9 vss sg13_lv_nmos w=2.5u l=20u            ; unit
xnhyst10 hyst9 ibias hyst10 vss sg13_lv_nmos w=2.5u l=20u          ; unit
xnhyst11 hyst10 ibias hyst11 vss sg13_lv_nmos w=2.5u l=20u         ; unit
xnhyst12 hyst11 ibias vss vss sg13_lv_nmos w=2.5u l=20u            ; unit

* DIVIDER
* Six equal diodes, each in its own well, put two thirds of vout on div4 at any current. They carry
* 2 pA at ss, 0 C and 0.5 nA at ff, 70 C, so the equal MIM capacitors beside them hold the ratio
* while vout moves.
xpdivider6 vout div5 div5 vout sg13_lv_pmos w=0.15u l=105u        ; 0.3 V each
xpdivider5 div5 div4 div4 div5 sg13_lv_pmos w=0.15u l=105u        ; as xpdivider6
xpdivider4 div4 div3 div3 div4 sg13_lv_pmos w=0.15u l=105u        ; as xpdivider6
xpdivider3 div3 div2 div2 div3 sg13_lv_pmos w=0.15u l=105u        ; as xpdivider6
xpdivider2 div2 div1 div1 div2 sg13_lv_pmos w=0.15u l=105u        ; as xpdivider6
xpdivider1 div1 vss vss div1 sg13_lv_pmos w=0.15u l=105u          ; as xpdivider6
xcdivider6 vout div5 cap_cmim w=26u l=26u                          ; 1 pF
xcdivider5 div5 div4 cap_cmim w=26u l=26u                          ; as xcdivider6
xcdivider4 div4 div3 cap_cmim w=26u l=26u                          ; as xcdivider6
xcdivider3 div3 div2 cap_cmim w=26u l=26u                          ; as xcdivider6
xcdivider2 div2 div1 cap_cmim w=26u l=26u                          ; as xcdivider6
xcdivider1 div1 vss cap_cmim w=26u l=26u                           ; as xcdivider6

* COMPARATOR
* sense rises toward the tail once div4 passes ref, at 1.5 ref on vout. The loads are long, since an
* LV NMOS of W/L 0.1 leaks up to a nanoampere at ff, 70 C with its gate at vss, as much as the pair
* carries.
xpcompare1 mirrorout div4 tail tail sg13_lv_pmos w=1u l=4u        ; 4 um2
xpcompare2 sense ref tail tail sg13_lv_pmos w=1u l=4u             ; matches xpcompare1
xnload1 mirrorout mirrorout vss vss sg13_lv_nmos w=0.15u l=10u    ; mirror load, W/L 1/70
xnload2 sense mirrorout vss vss sg13_lv_nmos w=0.15u l=10u        ; matches xnload1

* PIN-SIDE BIAS
* Half units hang a quarter of the gate area of full units on the reference's output.
xnbias1 pbias ibias bias1 vss sg13_lv_nmos w=1.25u l=20u           ; half a unit of the bias diode
xnbias2 bias1 ibias bias2 vss sg13_lv_nmos w=1.25u l=20u           ; half unit
xnbias3 bias2 ibias bias3 vss sg13_lv_nmos w=1.25u l=20u           ; half unit
xnbias4 bias3 ibias bias4 vss sg13_lv_nmos w=1.25u l=20u           ; half unit
xnbias5 bias4 ibias bias5 vss sg13_lv_nmos w=1.25u l=20u           ; half unit
xnbias6 bias5 ibias bias6 vss sg13_lv_nmos w=1.25u l=20u           ; half unit
xnbias7 bias6 ibias bias7 vss sg13_lv_nmos w=1.25u l=20u           ; half unit
xnbias8 bias7 ibias vss vss sg13_lv_nmos w=1.25u l=20u             ; half unit
xpbias pbias pbias vin vin sg13_lv_pmos w=0.3u l=2u               ; about 0.08 Iref, a quarter of the output's pull-up

* FIRST STAGE
* An inverter on sense, with its pull-up bounded by a copy of the output's bias while sense passes
* its middle. sense swings from vss to above the pin, so the pull-up turns off fully and the long
* pull-down, whose leakage stays under the pull-up's current at ff, 70 C, turns on hard.
xpfirstbias1 firstbias pbias vin vin sg13_lv_pmos w=0.6u l=2u    ; with xpfirstbias2, 0.3 Iref
xpfirstbias2 firstbias pbias vin vin sg13_lv_pmos w=0.6u l=2u    ; as xpfirstbias1
xpfirst fullb sense firstbias vin sg13_lv_pmos w=0.3u l=0.5u      ; small gate on sense
xnfirst fullb sense vss vss sg13_lv_nmos w=0.15u l=10u            ; pull-down

* OUTPUT
xpoutbias1 outtop pbias vin vin sg13_lv_pmos w=0.6u l=2u          ; with xpoutbias2, 0.3 Iref bounds the crowbar while fullb moves slowly
xpoutbias2 outtop pbias vin vin sg13_lv_pmos w=0.6u l=2u          ; as xpoutbias1
xpout full fullb outtop vin sg13_lv_pmos w=0.3u l=1u              ; drives one gate of the drive
xnout full fullb vss vss sg13_lv_nmos w=0.15u l=4u                ; long, so its leakage at ff, 70 C leaves full near vin

* WIRE LOADS
xwmirror mirror vss cparasitic c=1f
xwmirrortop mirrortop vss cparasitic c=1f
xwref ref vss cparasitic c=1f
xwjunction junction vss cparasitic c=1f
xwtail tail vss cparasitic c=1f
xwmirrorout mirrorout vss cparasitic c=1f
xwsense sense vss cparasitic c=1f
xwfirstbias firstbias vss cparasitic c=1f
xwfullb fullb vss cparasitic c=1f

.ends malup_lim
