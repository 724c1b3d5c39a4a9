.subckt malup_osc vlo vin ibias clk vss

* BIAS
xndiode ibias ibias vss vss sg13_lv_nmos w=5u l=10u ng=2         ; 50 um2 for matching, W/L 0.5 gives 0.16 V at 10 nA
xncopy pbias ibias vss vss sg13_lv_nmos w=5u l=10u ng=2          ; 1:1 copy feeding the PMOS side
xpdiode pbias pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6      ; 40 um2 for matching, W/L 8 gives 0.22 V at 10 nA

* STARVED RING
xpstarve1 ptop1 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6    ; matches xpdiode
xpinv1 ring1 ring5 ptop1 vlo sg13_lv_pmos w=2u l=0.3u            ; well above the starve current down to 0.26 V
xninv1 ring1 ring5 nbot1 vss sg13_lv_nmos w=0.3u l=0.5u          ; long L is strong, small gate
xnstarve1 nbot1 ibias vss vss sg13_lv_nmos w=5u l=10u ng=2       ; matches xndiode
xctime1 vss ring1 vss vss sg13_lv_nmos w=1.63u l=1.65u           ; gate capacitance sets 210 kHz

xpstarve2 ptop2 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6    ; matches xpdiode
xpinv2 ring2 ring1 ptop2 vlo sg13_lv_pmos w=2u l=0.3u            ; well above the starve current down to 0.26 V
xninv2 ring2 ring1 nbot2 vss sg13_lv_nmos w=0.3u l=0.5u          ; long L is strong, small gate
xnstarve2 nbot2 ibias vss vss sg13_lv_nmos w=5u l=10u ng=2       ; matches xndiode
xctime2 vss ring2 vss vss sg13_lv_nmos w=1.63u l=1.65u           ; gate capacitance sets 210 kHz

xpstarve3 ptop3 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6    ; matches xpdiode
xpinv3 ring3 ring2 ptop3 vlo sg13_lv_pmos w=2u l=0.3u            ; well above the starve current down to 0.26 V
xninv3 ring3 ring2 nbot3 vss sg13_lv_nmos w=0.3u l=0.5u          ; long L is strong, small gate
xnstarve3 nbot3 ibias vss vss sg13_lv_nmos w=5u l=10u ng=2       ; matches xndiode
xctime3 vss ring3 vss vss sg13_lv_nmos w=1.63u l=1.65u           ; gate capacitance sets 210 kHz

xpstarve4 ptop4 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6    ; matches xpdiode
xpinv4 ring4 ring3 ptop4 vlo sg13_lv_pmos w=2u l=0.3u            ; well above the starve current down to 0.26 V
xninv4 ring4 ring3 nbot4 vss sg13_lv_nmos w=0.3u l=0.5u          ; long L is strong, small gate
xnstarve4 nbot4 ibias vss vss sg13_lv_nmos w=5u l=10u ng=2       ; matches xndiode
xctime4 vss ring4 vss vss sg13_lv_nmos w=1.63u l=1.65u           ; gate capacitance sets 210 kHz

xpstarve5 ptop5 pbias vlo vlo sg13_lv_pmos w=18u l=2.25u ng=6    ; matches xpdiode
xpinv5 ring5 ring4 ptop5 vlo sg13_lv_pmos w=2u l=0.3u            ; well above the starve current down to 0.26 V
xninv5 ring5 ring4 nbot5 vss sg13_lv_nmos w=0.3u l=0.5u          ; long L is strong, small gate
xnstarve5 nbot5 ibias vss vss sg13_lv_nmos w=5u l=10u ng=2       ; matches xndiode
xctime5 vss ring5 vss vss sg13_lv_nmos w=1.63u l=1.65u           ; gate capacitance sets 210 kHz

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
* Local routing of about 10 um on each inner node. Without it the regenerative stages switch
* in picoseconds and the solver stops with 'timestep too small'.
xwpbias pbias vss cparasitic c=2f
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
