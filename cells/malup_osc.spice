.subckt malup_osc vlo vin ibias clk vss

* BIAS
xndiode ibias ibias vss vss sg13_lv_nmos w=2.5u l=20u          ; 50 um2 for matching, W/L 0.125 holds the ring to 406 kHz at ff, 70 C, 0.40 V (W/L 0.5: 480 kHz)
xncopy pbias ibias vss vss sg13_lv_nmos w=2.5u l=20u           ; 1:1 copy feeding the PMOS side
xntrackcopy pbias ntrack vss vss sg13_lv_nmos w=1u l=21u       ; one finger of xntrack
xpdiode pbias pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6    ; 40 um2 for matching, W/L 8 gives 0.22 V at 10 nA

* SUPPLY TRACKING
* The period goes as vlo over the stage current, so on the reference alone the ring falls below
* 80 kHz at ff, 0 C and 0.60 V. An eighth of the chain current, which rises with vlo, is added
* beside xncopy and each NMOS starve device.
xrtrack1 vlo rtrack1 vss rhigh w=0.5u l=49.4u b=15             ; 2.37 Mohm in 16 segments, four make 9.5 Mohm
xrtrack2 rtrack1 rtrack2 vss rhigh w=0.5u l=49.4u b=15
xrtrack3 rtrack2 rtrack3 vss rhigh w=0.5u l=49.4u b=15
xrtrack4 rtrack3 ntrack vss rhigh w=0.5u l=49.4u b=15
xntrack ntrack ntrack vss vss sg13_lv_nmos w=8u l=21u ng=8     ; eight fingers of 1u/21u, 168 um2 for matching

* STARVED RING
xpstarve1 ptop1 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6  ; matches xpdiode
xpinv1 ring1 ring5 ptop1 vlo sg13_lv_pmos w=4u l=0.3u          ; strong beside the starve current, so the contention stays small at ff
xninv1 ring1 ring5 nbot1 vss sg13_lv_nmos w=1.2u l=0.5u        ; long L is strong at low gate drive, wide for the same reason as xpinv1
xnstarve1 nbot1 ibias vss vss sg13_lv_nmos w=2.5u l=20u        ; matches xndiode
xntrack1 nbot1 ntrack vss vss sg13_lv_nmos w=1u l=21u          ; one finger of xntrack
xctime1 ring1 vss cap_cmim w=2.4u l=2.4u                       ; 9 fF MIM, linear over the swing unlike a gate, sets 230 kHz at tt

xpstarve2 ptop2 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6  ; matches xpdiode
xpinv2 ring2 ring1 ptop2 vlo sg13_lv_pmos w=4u l=0.3u          ; as xpinv1
xninv2 ring2 ring1 nbot2 vss sg13_lv_nmos w=1.2u l=0.5u        ; as xninv1
xnstarve2 nbot2 ibias vss vss sg13_lv_nmos w=2.5u l=20u        ; matches xndiode
xntrack2 nbot2 ntrack vss vss sg13_lv_nmos w=1u l=21u          ; one finger of xntrack
xctime2 ring2 vss cap_cmim w=2.4u l=2.4u                       ; as xctime1

xpstarve3 ptop3 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6  ; matches xpdiode
xpinv3 ring3 ring2 ptop3 vlo sg13_lv_pmos w=4u l=0.3u          ; as xpinv1
xninv3 ring3 ring2 nbot3 vss sg13_lv_nmos w=1.2u l=0.5u        ; as xninv1
xnstarve3 nbot3 ibias vss vss sg13_lv_nmos w=2.5u l=20u        ; matches xndiode
xntrack3 nbot3 ntrack vss vss sg13_lv_nmos w=1u l=21u          ; one finger of xntrack
xctime3 ring3 vss cap_cmim w=2.4u l=2.4u                       ; as xctime1

xpstarve4 ptop4 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6  ; matches xpdiode
xpinv4 ring4 ring3 ptop4 vlo sg13_lv_pmos w=4u l=0.3u          ; as xpinv1
xninv4 ring4 ring3 nbot4 vss sg13_lv_nmos w=1.2u l=0.5u        ; as xninv1
xnstarve4 nbot4 ibias vss vss sg13_lv_nmos w=2.5u l=20u        ; matches xndiode
xntrack4 nbot4 ntrack vss vss sg13_lv_nmos w=1u l=21u          ; one finger of xntrack
xctime4 ring4 vss cap_cmim w=2.4u l=2.4u                       ; as xctime1

xpstarve5 ptop5 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6  ; matches xpdiode
xpinv5 ring5 ring4 ptop5 vlo sg13_lv_pmos w=4u l=0.3u          ; as xpinv1
xninv5 ring5 ring4 nbot5 vss sg13_lv_nmos w=1.2u l=0.5u        ; as xninv1
xnstarve5 nbot5 ibias vss vss sg13_lv_nmos w=2.5u l=20u        ; matches xndiode
xntrack5 nbot5 ntrack vss vss sg13_lv_nmos w=1u l=21u          ; one finger of xntrack
xctime5 ring5 vss cap_cmim w=2.4u l=2.4u                       ; as xctime1

* RESTORER
xpschmitt1 pmid ring5 vin vin sg13_lv_pmos w=2u l=0.13u          ; short L keeps the crowbar low at 0.60 V
xpschmitt2 restore ring5 pmid vin sg13_lv_pmos w=2u l=0.13u      ; as xpschmitt1
xpfeedback vss restore pmid vin sg13_lv_pmos w=0.15u l=0.5u      ; falling threshold at about 0.3 vlo
xnschmitt1 nmid ring5 vss vss sg13_lv_nmos w=0.3u l=0.5u         ; long L keeps the edge fast at 0.26 V
xnschmitt2 restore ring5 nmid vss sg13_lv_nmos w=0.3u l=0.5u     ; as xnschmitt1
xnfeedback vin restore nmid vss sg13_lv_nmos w=0.15u l=0.13u     ; rising threshold at about 0.6 vlo

* CLOCK DRIVER
xpbuffer clk restore vin vin sg13_lv_pmos w=3u l=0.13u           ; 35 ns rise into 20 fF at 0.40 V
xnbuffer clk restore vss vss sg13_lv_nmos w=0.3u l=0.5u          ; long L is strong, 40 ns fall

* WIRE LOADS
* Local routing of about 10 um on each inner node, an estimate until the block is drawn.
xwpbias pbias vss cparasitic c=2f
xwntrack ntrack vss cparasitic c=5f                              ; runs along all five stages
xwptop1 ptop1 vss cparasitic c=2f
xwring1 ring1 vss cparasitic c=2f
xwring5 ring5 vss cparasitic c=2f
xwnbot1 nbot1 vss cparasitic c=2f
xwptop2 ptop2 vss cparasitic c=2f
xwring2 ring2 vss cparasitic c=2f
xwnbot2 nbot2 vss cparasitic c=2f
xwptop3 ptop3 vss cparasitic c=2f
xwring3 ring3 vss cparasitic c=2f
xwnbot3 nbot3 vss cparasitic c=2f
xwptop4 ptop4 vss cparasitic c=2f
xwring4 ring4 vss cparasitic c=2f
xwnbot4 nbot4 vss cparasitic c=2f
xwptop5 ptop5 vss cparasitic c=2f
xwnbot5 nbot5 vss cparasitic c=2f
xwpmid pmid vss cparasitic c=2f
xwrestore restore vss cparasitic c=2f
xwnmid nmid vss cparasitic c=2f

.ends malup_osc
