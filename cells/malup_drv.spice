.subckt malup_drv vin clk full phi1_pg phi1_ng phi2_pg phi2_ng p1 p2 vss

* At ss and 0 C, 0.3 V, an L = 0.13 NMOS carries 1.3 nA/um against 100 nA/um at L = 0.5, and a
* PMOS at L = 0.2 about 3 nA/um, so the logic NMOS are L = 0.3, the PMOS L = 0.2, and no PMOS sits
* in series: every conditional edge goes down an NMOS stack.
* Each transition runs in one self-timed order. The old high plate's PMOS gate rises (break), then
* its NMOS gate rises (make, that plate falls), and that same gate net opens the NMOS stack that
* pulls the new high plate's PMOS gate down (make, that plate rises). Both make edges start from
* the one NMOS gate net through like NMOS, so the order holds at every corner: the plates never
* overlap, and the dead time left is the final PMOS's own rise (0.8% of the period at tt, 0.40 V,
* 4.3% at ss, 0 C, 0.35 V). The other plate's NMOS break goes straight from the clock in parallel.
* Sign-off corners, 0.35 to 0.60 V: both plates above half the pin 0%, neither below a tenth of it
* at most 0.64%, and 0% at ff, 70 C, 0.60 V once the plate pull-downs below carry the pump's burst.

* CLOCK
xclkbp clkb clk vin vin sg13_lv_pmos w=2u l=0.2u                   ; clkb rises into the phase-2 NAND and the bucket switch
xclkbn clkb clk vss vss sg13_lv_nmos w=0.3u l=0.3u                 ; small, clk load about 12 fF in all

* PHASE COMMANDS, both low while run is low
* s1 is low while phase 1 is commanded high, s2 while phase 2 is.
xs1pa s1 clk vin vin sg13_lv_pmos w=3u l=0.2u                      ; s1 rises at the clk fall, 290 ns at ss, 0 C, 0.35 V
xs1pb s1 run vin vin sg13_lv_pmos w=0.5u l=0.2u                    ; holds s1 high while held
xs1na s1 clk s1_mid vss sg13_lv_nmos w=1u l=0.3u                   ; stack of two, NMOS only
xs1nb s1_mid run vss vss sg13_lv_nmos w=1u l=0.3u                  ; stack of two
xs2pa s2 clkb vin vin sg13_lv_pmos w=3u l=0.2u                     ; twin of xs1pa
xs2pb s2 run vin vin sg13_lv_pmos w=0.5u l=0.2u                    ; twin of xs1pb
xs2na s2 clkb s2_mid vss sg13_lv_nmos w=1u l=0.3u                  ; twin of xs1na
xs2nb s2_mid run vss vss sg13_lv_nmos w=1u l=0.3u                  ; twin of xs1nb
xc1p c1 s1 vin vin sg13_lv_pmos w=6u l=0.2u                        ; c1 drives the pg1 pull-up and stack, about 100 fF, 390 ns at ss, 0 C, 0.35 V
xc1n c1 s1 vss vss sg13_lv_nmos w=1.5u l=0.3u                      ; c1 falls first, the break of P1
xc2p c2 s2 vin vin sg13_lv_pmos w=6u l=0.2u                        ; twin of xc1p
xc2n c2 s2 vss vss sg13_lv_nmos w=1.5u l=0.3u                      ; twin of xc1n

* PHASE 1 PMOS GATE: rises with c1 low (break), falls once c1 is high and phi2_ng is high (make)
xpg1pa phi1_pg c1 vin vin sg13_lv_pmos w=24u l=0.2u ng=4           ; the break, 250 ns at ss, 0 C, 0.35 V, 10 ns at tt, 0.40 V
xpg1pb phi1_pg phi2_ng vin vin sg13_lv_pmos w=0.5u l=0.2u          ; keeps phi1_pg high until phi2_ng rises
xpg1na phi1_pg phi2_ng pg1_mid vss sg13_lv_nmos w=14u l=0.3u ng=2  ; the make, opened by the net that turns on the other plate's NMOS, 47 ns at ss, 0 C, 0.35 V
xpg1nb pg1_mid c1 pgfoot vss sg13_lv_nmos w=24u l=0.3u ng=2        ; own break-before-make: on only once c1 is high
xpgfoot pgfoot run vss vss sg13_lv_nmos w=40u l=0.3u ng=4          ; foot of both stacks, off while held, so two off devices in series keep phi1_pg from lagging vin at power-up

* PHASE 1 NMOS GATE: falls with s1 low (break), rises once s1 is high and phi1_pg is high (make)
xu1pa u1 s1 vin vin sg13_lv_pmos w=6u l=0.2u                       ; u1 rises, the break of N1
xu1pb u1 phi1_pg vin vin sg13_lv_pmos w=0.5u l=0.2u                ; keeps u1 high until phi1_pg is up
xu1na u1 phi1_pg u1_mid vss sg13_lv_nmos w=2u l=0.3u               ; waits for the PMOS gate, so N1 never meets P1
xu1nb u1_mid s1 vss vss sg13_lv_nmos w=3u l=0.3u                   ; foot
xng1p phi1_ng u1 vin vin sg13_lv_pmos w=32u l=0.2u ng=4            ; the make of N1, 140 ns at ss, 0 C, 0.35 V, 7 ns at tt, 0.40 V
xng1n phi1_ng u1 vss vss sg13_lv_nmos w=2u l=0.3u                  ; the break of N1, done long before phi2_ng rises

* PHASE 2, a copy of phase 1 with the roles of the two nets crossed
xpg2pa phi2_pg c2 vin vin sg13_lv_pmos w=24u l=0.2u ng=4           ; as xpg1pa
xpg2pb phi2_pg phi1_ng vin vin sg13_lv_pmos w=0.5u l=0.2u          ; as xpg1pb
xpg2na phi2_pg phi1_ng pg2_mid vss sg13_lv_nmos w=14u l=0.3u ng=2  ; as xpg1na
xpg2nb pg2_mid c2 pgfoot vss sg13_lv_nmos w=24u l=0.3u ng=2        ; as xpg1nb
xu2pa u2 s2 vin vin sg13_lv_pmos w=6u l=0.2u                       ; as xu1pa
xu2pb u2 phi2_pg vin vin sg13_lv_pmos w=0.5u l=0.2u                ; as xu1pb
xu2na u2 phi2_pg u2_mid vss sg13_lv_nmos w=2u l=0.3u               ; as xu1na
xu2nb u2_mid s2 vss vss sg13_lv_nmos w=3u l=0.3u                   ; as xu1nb
xng2p phi2_ng u2 vin vin sg13_lv_pmos w=32u l=0.2u ng=4            ; as xng1p
xng2n phi2_ng u2 vss vss sg13_lv_nmos w=2u l=0.3u                  ; as xng1n

* PLATE PULL-DOWNS
* When a plate rises, the pump pushes its charge through the other plate's NMOS. With vout far
* below its steady state at ff, 70 C and 0.60 V that burst sags the pin to 0.38 V, and the core's
* NMOS alone holds the low plate near 15% of the pin for 40 ns. A second NMOS on each plate, gated
* by the same net, halves that plateau. While its plate is high it leaks as much as the core's NMOS,
* about 100 nA at ff, 70 C, so it is no wider than the plateau needs.
xnp1 p1 phi1_ng vss vss sg13_lv_nmos w=24u l=0.3u ng=4             ; as strong as the core's 24u/0.5u at ff, 70 C for half its gate, L=0.3 carries 1.2 times the current per um there
xnp2 p2 phi2_ng vss vss sg13_lv_nmos w=24u l=0.3u ng=4             ; as xnp1

* CLOCK DETECTOR
* idle sits at vin while held. It hangs from vin on a capacitor, so it follows vin up at any ramp
* (50 us to 10 ms) and after any drop to 0 V, and each clk period a bucket takes a fifth of its
* charge to vss, so run rises after four to five periods. When clk stops the leak returns idle to
* vin and the hold closes again: in 0.05 ms at ff, 70 C, 2 to 3 ms at tt and about 0.1 s at ss,
* 0 C. The switches are stacked so that the leak beats their off current 4.5 to 15 times at every
* corner, while the bucket still holds idle near 0.2 vin at ff, 70 C and 240 kHz.
xcidle idle vin cap_cmim w=9u l=9u                                 ; 120 fF to vin
xcbkt bkt vss cap_cmim w=4.5u l=4.5u                               ; 30 fF bucket
xdump1 bkt clkb bkt_mid vss sg13_lv_nmos w=0.15u l=0.2u            ; empties the bucket while clk is low
xdump2 bkt_mid clkb vss vss sg13_lv_nmos w=0.15u l=0.2u            ; stack
xtake1 idle clk idle_mid vss sg13_lv_nmos w=0.15u l=0.2u           ; shares idle with the bucket while clk is high, off while clk rests low at power-up
xtake2 idle_mid clk bkt vss sg13_lv_nmos w=0.15u l=0.2u            ; stack
xleak idle vin vin vin sg13_lv_pmos w=1u l=0.13u                   ; off PMOS, returns idle to vin when clk stops, 4.5 to 15 times the stacked switches
xfloori vss idle idle vin sg13_lv_pmos w=0.3u l=1u                 ; a vin drop couples idle below vss, this diode brings it back so the next rise holds; off above vss

* OUTPUT LIMIT
* While full is high the clock detector is forced to its idle state, so the hold closes exactly as
* before the first clock period. At the release the bucket empties idle in four to five periods
* and the pump restarts from the rest state that start-up leaves.
xfullbp fullb full vin vin sg13_lv_pmos w=0.5u l=0.2u              ; logic sizes, as the clock inverter
xfullbn fullb full vss vss sg13_lv_nmos w=0.3u l=0.3u
xholdidle idle fullb vin vin sg13_lv_pmos w=0.3u l=0.5u            ; lifts idle in nanoseconds against the 0.15u bucket switches, long L so its off current adds little to xleak

* SCHMITT TRIGGER, run = not idle, holds at about 0.6 vin and releases at about 0.4 vin
xschp1 sch_p idle vin vin sg13_lv_pmos w=2u l=0.2u                 ; drives the 110 fF foot gate
xschp2 run idle sch_p vin sg13_lv_pmos w=2u l=0.2u                 ; as xschp1
xschpf sch_p run vss vin sg13_lv_pmos w=0.15u l=0.5u               ; feedback, sets the release threshold
xschn2 run idle sch_n vss sg13_lv_nmos w=0.3u l=0.5u               ; run low while idle is high, a robust NMOS path
xschn1 sch_n idle vss vss sg13_lv_nmos w=0.3u l=0.5u               ; stack
xschnf sch_n run vin vss sg13_lv_nmos w=0.15u l=1u                 ; feedback, sets the hold threshold

* POWER-UP REST
* rst also hangs from vin on a capacitor, so it is near vin from the first millivolts of any ramp.
* Below about 0.15 V no PMOS can slew the gate nets as fast as a 50 us ramp, so NMOS followers
* from vin, gated by rst, lift all four gate nets with vin (both final PMOS off, both final NMOS
* on), and NMOS gated by rst hold c and u low. run pulls rst to vss at the release.
xcrst rst vin cap_cmim w=13u l=13u                                 ; 250 fF to vin, four times the gate load on rst
xleakr rst vin vin vin sg13_lv_pmos w=0.15u l=0.13u                ; keeps rst at vin while held
xrstn rst run vss vss sg13_lv_nmos w=0.5u l=0.3u                   ; clears rst at the release
xfloorr vss rst rst vin sg13_lv_pmos w=0.3u l=1u                   ; as xfloori
xrstpg1 vin rst phi1_pg vss sg13_lv_nmos w=6u l=0.5u               ; follower, phi1_pg rises with vin
xrstpg2 vin rst phi2_pg vss sg13_lv_nmos w=6u l=0.5u               ; follower
xrstng1 vin rst phi1_ng vss sg13_lv_nmos w=6u l=0.5u               ; follower, phi1_ng rises with vin
xrstng2 vin rst phi2_ng vss sg13_lv_nmos w=6u l=0.5u               ; follower
xrstu1 u1 rst vss vss sg13_lv_nmos w=2u l=0.3u                     ; u1 low, so xng1p pulls phi1_ng up
xrstu2 u2 rst vss vss sg13_lv_nmos w=2u l=0.3u                     ; u2 low
xrstc1 c1 rst vss vss sg13_lv_nmos w=2u l=0.3u                     ; c1 low, so xpg1pa pulls phi1_pg up
xrstc2 c2 rst vss vss sg13_lv_nmos w=2u l=0.3u                     ; c2 low

* PLATE CLAMPS
* Below about 0.1 V of vin the final PMOS's off current lifts the plates against the final NMOS
* even with ideal gate drive, and they later fall and pull vout down, so two NMOS hold the plates
* at vss while held. At the gate drive they get at rest, 20 to 50 mV, any NMOS leaks nearly as much
* with its gate at vss, so their gate net clamp hangs from vin like rst and is pumped below vss
* from plate 1 once the pump runs.
* A dropout couples clamp below vss by the pin it leaves, and at ss, 0 C the off currents alone left
* it at -0.33 V when vin returned, so the clamps stayed off while held. xfloorc returns it towards
* vss while vin is low. Its well sits on vin, which keeps it weak while the pump holds clamp below
* vss and vin is up.
xcclamp clamp vin cap_cmim w=60u l=60u                             ; 5.4 pF to vin, three times the clamps' gate load
xleakc clamp vin vin vin sg13_lv_pmos w=0.15u l=0.13u              ; keeps clamp at vin while held
xfloorc vss clamp clamp vin sg13_lv_pmos w=16u l=1u ng=2           ; clamp back to -0.19 V after 250 us at 0 V at ss, 0 C, and only 73 mV more per tenfold width; 3 nA while running at ff, 70 C
xclampp1 p1 clamp vss vss sg13_lv_nmos w=96u l=1u ng=2             ; 48 um fingers carry twice the subthreshold current per um of 12 um ones
xclampp2 p2 clamp vss vss sg13_lv_nmos w=96u l=1u ng=2             ; same as xclampp1
xclampon clamp run clamp_mid vss sg13_lv_nmos w=1u l=0.3u          ; joins clamp to its release foot and the pump once run is high
xclampfoot clamp_mid clamp vss vss sg13_lv_nmos w=8u l=0.5u        ; releases clamp to vss and turns itself off there, one wide finger so the release is quick at ss, 0 C
xckick kick p1 cap_cmim w=45u l=45u                                ; 3 pF, about 0.4 of the clamp net with the clamps' gates
xkickfloor kick kick vss vss sg13_lv_nmos w=2u l=0.5u              ; lets kick rise no further than vss
xkickpass clamp_mid clamp_mid kick vss sg13_lv_nmos w=2u l=0.5u    ; passes charge from clamp only while kick is lower

* WIRE LOADS
* Local routing of about 10 um on each inner node, an estimate until the block is drawn.
xwclkb clkb vss cparasitic c=2f
xws1 s1 vss cparasitic c=2f
xws2 s2 vss cparasitic c=2f
xws1_mid s1_mid vss cparasitic c=2f
xws2_mid s2_mid vss cparasitic c=2f
xwc1 c1 vss cparasitic c=2f
xwc2 c2 vss cparasitic c=2f
xwpg1_mid pg1_mid vss cparasitic c=2f
xwpg2_mid pg2_mid vss cparasitic c=2f
xwpgfoot pgfoot vss cparasitic c=2f
xwu1 u1 vss cparasitic c=2f
xwu2 u2 vss cparasitic c=2f
xwu1_mid u1_mid vss cparasitic c=2f
xwu2_mid u2_mid vss cparasitic c=2f
xwidle idle vss cparasitic c=2f
xwidle_mid idle_mid vss cparasitic c=2f
xwbkt_mid bkt_mid vss cparasitic c=2f
xwrun run vss cparasitic c=2f
xwsch_p sch_p vss cparasitic c=2f
xwsch_n sch_n vss cparasitic c=2f
xwrst rst vss cparasitic c=2f
xwclamp clamp vss cparasitic c=5f                                ; runs to both plate clamps
xwclamp_mid clamp_mid vss cparasitic c=2f
xwkick kick vss cparasitic c=2f
xwfullb fullb vss cparasitic c=2f

.ends malup_drv
