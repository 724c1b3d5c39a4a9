.subckt malup_ref vin vlo ibias vss

* SUPPLY FILTER
xrfilter vin vlo vss rhigh w=0.5u l=34u                          ; 100 kohm
xcfilter vss vlo vss vss sg13_lv_nmos w=100u l=20u ng=5          ; 2000 um2 in inversion, about 20 pF, 3 nA gate leakage at 0.40 V

* BETA MULTIPLIER
xpmirror ngate pgate vlo vlo sg13_lv_pmos w=32u l=1.25u ng=8     ; 40 um2 for matching, W/L 26 keeps the loop running from 0.23 V
xpdiode pgate pgate vlo vlo sg13_lv_pmos w=32u l=1.25u ng=8      ; matches xpmirror
xnunit ngate ngate vss vss sg13_lv_nmos w=1.8u l=14u             ; 25 um2 for matching, W/L 0.13 lifts ngate well above the leakage
xnwide pgate ngate nsource vss sg13_lv_nmos w=14.4u l=14u ng=8   ; eight units of xnunit, ln(8) sets Iref

* DEGENERATION
xrdegen1 nsource rchain1 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen2 rchain1 rchain2 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen3 rchain2 rchain3 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen4 rchain3 rchain4 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen5 rchain4 rchain5 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen6 rchain5 rchain6 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen7 rchain6 rchain7 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen8 rchain7 rchain8 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen9 rchain8 rchain9 vss rhigh w=0.5u l=50u                  ; 148 kohm unit
xrdegen10 rchain9 rchain10 vss rhigh w=0.5u l=50u                ; 148 kohm unit
xrdegen11 rchain10 rchain11 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen12 rchain11 rchain12 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen13 rchain12 rchain13 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen14 rchain13 rchain14 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen15 rchain14 rchain15 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen16 rchain15 rchain16 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen17 rchain16 rchain17 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen18 rchain17 rchain18 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen19 rchain18 rchain19 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen20 rchain19 rchain20 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen21 rchain20 rchain21 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen22 rchain21 rchain22 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen23 rchain22 rchain23 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen24 rchain23 rchain24 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen25 rchain24 rchain25 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen26 rchain25 rchain26 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen27 rchain26 rchain27 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen28 rchain27 rchain28 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen29 rchain28 rchain29 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen30 rchain29 rchain30 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen31 rchain30 rchain31 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen32 rchain31 rchain32 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen33 rchain32 rchain33 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen34 rchain33 rchain34 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen35 rchain34 rchain35 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen36 rchain35 rchain36 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen37 rchain36 rchain37 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen38 rchain37 rchain38 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen39 rchain38 rchain39 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen40 rchain39 rchain40 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen41 rchain40 rchain41 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen42 rchain41 rchain42 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen43 rchain42 rchain43 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen44 rchain43 rchain44 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen45 rchain44 rchain45 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen46 rchain45 rchain46 vss rhigh w=0.5u l=50u               ; 148 kohm unit
xrdegen47 rchain46 vss vss rhigh w=0.5u l=50u                    ; 148 kohm unit

* START-UP
* With no current in the resistor, xnhigh (three fingers of xnlow, source on nsource) outweighs
* the mirrored xnlow and holds sense low, so xpstart feeds ngate. A running loop holds nsource near
* ln(8) nUt, where xnhigh carries 3/8 of xnlow and sense rises to vlo. The test is a ratio of
* matched devices, so it depends neither on the ramp nor on leakage.
xnlow sensebias ngate vss vss sg13_lv_nmos w=0.5u l=28u           ; 0.14 of xnunit
xnhigh sense ngate nsource vss sg13_lv_nmos w=1.5u l=28u ng=3     ; three fingers of xnlow
xpsensediode sensebias sensebias vlo vlo sg13_lv_pmos w=0.5u l=2u
xpsensecopy sense sensebias vlo vlo sg13_lv_pmos w=0.5u l=2u
xpstart ngate sense vlo vlo sg13_lv_pmos w=1u l=0.5u              ; sense starts at vss, so it injects from the first ramp

* OUTPUT
xpout ibias pgate vlo vlo sg13_lv_pmos w=40u l=1.25u ng=10       ; ten fingers against eight, 1.25 Iref

* WIRE LOADS
xwngate ngate vss cparasitic c=2f
xwpgate pgate vss cparasitic c=2f
xwnsource nsource vss cparasitic c=2f
xwsense sense vss cparasitic c=2f
xwsensebias sensebias vss cparasitic c=2f

.ends malup_ref
