.subckt malup_core vin phi1_pg phi1_ng phi2_pg phi2_ng vout vss p1 p2

* The plates are ports so that the drive can clamp them to vss while it holds the pump at rest.

* FINAL INVERTERS
xmp1 p1 phi1_pg vin vin sg13_lv_pmos w=76u l=0.3u ng=16   ; twice the first cut's current at ss and 0 C for the same off current, since L=0.3 gives 26% more per um there and leaks 40% less
xmn1 p1 phi1_ng vss vss sg13_lv_nmos w=24u l=0.5u ng=8    ; long L for low Vth, twice the first cut so the plates sit lower while vin is below 0.1 V
xmp2 p2 phi2_pg vin vin sg13_lv_pmos w=76u l=0.3u ng=16   ; same as xmp1
xmn2 p2 phi2_ng vss vss sg13_lv_nmos w=24u l=0.5u ng=8    ; same as xmn1

* STAGE 1
* Every pump PMOS well sits on its own stage output. Well selectors on the next stage's opposite node
* slowed start-up by 6 to 15% and gained under 1% of efficiency (see the pump well bias record).
xmna1 a1 b1 vin vss sg13_lv_nmos w=3u l=0.5u ng=1     ; VSB is the pin voltage, 32 kohm at VGS 0.33 V
xmnb1 b1 a1 vin vss sg13_lv_nmos w=3u l=0.5u ng=1     ; matches xmna1
xmpa1 a1 b1 s1 s1 sg13_lv_pmos w=30u l=0.3u ng=6      ; 13 kohm at VSG 0.33 V, L=0.3u leaks 4x less than 0.13u and conducts 3.8x more at ss and 0 C
xmpb1 b1 a1 s1 s1 sg13_lv_pmos w=30u l=0.3u ng=6      ; matches xmpa1
xca1_1 a1 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit, four make the 14 pF flying capacitor
xca1_2 a1 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xca1_3 a1 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xca1_4 a1 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb1_1 b1 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit, four make the 14 pF flying capacitor
xcb1_2 b1 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb1_3 b1 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb1_4 b1 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit

* STAGE 2
xmna2 a2 b2 s1 vss sg13_lv_nmos w=10u l=0.5u ng=2     ; VSB near 0.72 V, 25 kohm
xmnb2 b2 a2 s1 vss sg13_lv_nmos w=10u l=0.5u ng=2     ; matches xmna2
xmpa2 a2 b2 s2 s2 sg13_lv_pmos w=30u l=0.3u ng=6      ; matches xmpa1
xmpb2 b2 a2 s2 s2 sg13_lv_pmos w=30u l=0.3u ng=6      ; matches xmpa1
xca2_1 a2 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit, four make the 14 pF flying capacitor
xca2_2 a2 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xca2_3 a2 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xca2_4 a2 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb2_1 b2 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit, four make the 14 pF flying capacitor
xcb2_2 b2 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb2_3 b2 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb2_4 b2 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit

* STAGE 3
xmna3 a3 b3 s2 vss sg13_lv_nmos w=20u l=0.5u ng=4     ; VSB near 1.07 V, 35 kohm
xmnb3 b3 a3 s2 vss sg13_lv_nmos w=20u l=0.5u ng=4     ; matches xmna3
xmpa3 a3 b3 s3 s3 sg13_lv_pmos w=30u l=0.3u ng=6      ; matches xmpa1
xmpb3 b3 a3 s3 s3 sg13_lv_pmos w=30u l=0.3u ng=6      ; matches xmpa1
xca3_1 a3 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit, four make the 14 pF flying capacitor
xca3_2 a3 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xca3_3 a3 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xca3_4 a3 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb3_1 b3 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit, four make the 14 pF flying capacitor
xcb3_2 b3 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb3_3 b3 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb3_4 b3 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit

* STAGE 4
xmna4 a4 b4 s3 vss sg13_lv_nmos w=32u l=0.5u ng=8     ; VSB near 1.42 V, 61 kohm, since a wider gate would load a4 and b4 past the Cpar budget
xmnb4 b4 a4 s3 vss sg13_lv_nmos w=32u l=0.5u ng=8     ; matches xmna4
xmpa4 a4 b4 vout vout sg13_lv_pmos w=30u l=0.3u ng=6  ; matches xmpa1
xmpb4 b4 a4 vout vout sg13_lv_pmos w=30u l=0.3u ng=6  ; matches xmpa1
xca4_1 a4 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit, four make the 14 pF flying capacitor
xca4_2 a4 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xca4_3 a4 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xca4_4 a4 p1 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb4_1 b4 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit, four make the 14 pF flying capacitor
xcb4_2 b4 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb4_3 b4 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit
xcb4_4 b4 p2 cap_cmim w=48.3u l=48.3u    ; 3.5 pF unit

* RESERVOIR
xmr1 vss vin vss vss sg13_lv_nmos w=130u l=10u ng=13    ; 14 pF in inversion as 10u by 10u fingers, 70 pF in all
xmr2 vss vin vss vss sg13_lv_nmos w=130u l=10u ng=13    ; 14 pF unit
xmr3 vss vin vss vss sg13_lv_nmos w=130u l=10u ng=13    ; 14 pF unit
xmr4 vss vin vss vss sg13_lv_nmos w=130u l=10u ng=13    ; 14 pF unit
xmr5 vss vin vss vss sg13_lv_nmos w=130u l=10u ng=13    ; 14 pF unit

.ends malup_core
