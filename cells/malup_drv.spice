.subckt malup_drv vin clk phi1_pg phi1_ng phi2_pg phi2_ng vss

* PHASE SPLITTER
* The pass gate stands in for the inverter of the other path, so both phases see two stage delays from clk.
xpassn clk vin clk_pass vss sg13_lv_nmos w=0.2u l=0.13u                 ; narrower than the clk inverter, matches its delay to about 2 ns
xpassp clk vss clk_pass vin sg13_lv_pmos w=0.2u l=0.13u                 ; pairs with xpassn for a full-swing pass
xclkp clk_inv clk vin vin sg13_lv_pmos w=0.3u l=0.13u                   ; minimum L keeps P and N balanced from 0.26 to 0.6 V
xclkn clk_inv clk vss vss sg13_lv_nmos w=0.3u l=0.13u                   ; small, keeps the clk load near 5 fF
xsplit1p phase1_inv clk_pass vin vin sg13_lv_pmos w=0.6u l=0.13u        ; drives two gate inputs and the keeper
xsplit1n phase1_inv clk_pass vss vss sg13_lv_nmos w=0.6u l=0.13u        ; same as the P, L=0.13 N and P carry equal current
xsplit2p phase2_inv clk_inv vin vin sg13_lv_pmos w=0.6u l=0.13u         ; twin of xsplit1p
xsplit2n phase2_inv clk_inv vss vss sg13_lv_nmos w=0.6u l=0.13u         ; twin of xsplit1n

* Cross-coupled keeper pulls the two paths into antiphase
xkeep1p phase1_inv phase2_inv vin vin sg13_lv_pmos w=0.15u l=0.13u      ; minimum, a quarter of the splitter drive
xkeep1n phase1_inv phase2_inv vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum
xkeep2p phase2_inv phase1_inv vin vin sg13_lv_pmos w=0.15u l=0.13u      ; minimum
xkeep2n phase2_inv phase1_inv vss vss sg13_lv_nmos w=0.15u l=0.13u      ; minimum

* START-UP HOLD GATES
xhold1pa phase1_mid hold vin vin sg13_lv_pmos w=0.6u l=0.13u            ; series pair, twice the width of the N
xhold1pb phase1 phase1_inv phase1_mid vin sg13_lv_pmos w=0.6u l=0.13u   ; series pair, twice the width of the N
xhold1na phase1 phase1_inv vss vss sg13_lv_nmos w=0.3u l=0.13u          ; small
xhold1nb phase1 hold vss vss sg13_lv_nmos w=0.3u l=0.13u                ; small, holds phase1 low
xhold2pa phase2_mid hold vin vin sg13_lv_pmos w=0.6u l=0.13u            ; twin of xhold1pa
xhold2pb phase2 phase2_inv phase2_mid vin sg13_lv_pmos w=0.6u l=0.13u   ; twin of xhold1pb
xhold2na phase2 phase2_inv vss vss sg13_lv_nmos w=0.3u l=0.13u          ; twin of xhold1na
xhold2nb phase2 hold vss vss sg13_lv_nmos w=0.3u l=0.13u                ; twin of xhold1nb

* PHASE 1 GATE DRIVES
* The NMOS gate rises only after the PMOS gate is up, and the PMOS gate falls only after the NMOS gate is down.
xnor1pa phi1_nor_mid phi1_pg_inv vin vin sg13_lv_pmos w=1u l=0.13u     ; series pair sets the late ng rise
xnor1pb phi1_ng_pre phase1 phi1_nor_mid vin sg13_lv_pmos w=1u l=0.13u  ; series pair sets the late ng rise
xnor1na phi1_ng_pre phase1 vss vss sg13_lv_nmos w=0.3u l=0.13u          ; early ng fall, light load
xnor1nb phi1_ng_pre phi1_pg_inv vss vss sg13_lv_nmos w=0.3u l=0.13u     ; small
xngi1p phi1_ng_inv phi1_ng_pre vin vin sg13_lv_pmos w=1u l=0.13u        ; taper 1:4 into the output stage
xngi1n phi1_ng_inv phi1_ng_pre vss vss sg13_lv_nmos w=1.5u l=0.13u      ; wider N speeds the late ng rise to cross the plates
xngo1p phi1_ng phi1_ng_inv vin vin sg13_lv_pmos w=5u l=0.13u ng=2       ; ng rises in about 20 ns at 0.38 V
xngo1n phi1_ng phi1_ng_inv vss vss sg13_lv_nmos w=4u l=0.13u ng=2       ; ng falls in about 20 ns at 0.38 V
xnand1pa phi1_pg_pre phase1 vin vin sg13_lv_pmos w=0.3u l=0.13u         ; early pg rise, light load
xnand1pb phi1_pg_pre phi1_ng_inv vin vin sg13_lv_pmos w=0.3u l=0.13u    ; small
xnand1na phi1_pg_pre phase1 phi1_nand_mid vss sg13_lv_nmos w=1.2u l=0.13u ; series pair sets the late pg fall
xnand1nb phi1_nand_mid phi1_ng_inv vss vss sg13_lv_nmos w=1.2u l=0.13u  ; series pair sets the late pg fall
xpgi1p phi1_pg_inv phi1_pg_pre vin vin sg13_lv_pmos w=2u l=0.13u        ; wider P speeds the late pg fall to cross the plates
xpgi1n phi1_pg_inv phi1_pg_pre vss vss sg13_lv_nmos w=1u l=0.13u        ; taper 1:3 into the output stage
xpgo1p phi1_pg phi1_pg_inv vin vin sg13_lv_pmos w=4u l=0.13u ng=2       ; pg rises in about 30 ns at 0.38 V
xpgo1n phi1_pg phi1_pg_inv vss vss sg13_lv_nmos w=5u l=0.13u ng=2       ; wider than the P because the PMOS gate load grows as it turns on

* PHASE 2 GATE DRIVES
* Exact copy of phase 1, so the two plates cross at mid-swing.
xnor2pa phi2_nor_mid phi2_pg_inv vin vin sg13_lv_pmos w=1u l=0.13u     ; as phase 1
xnor2pb phi2_ng_pre phase2 phi2_nor_mid vin sg13_lv_pmos w=1u l=0.13u  ; as phase 1
xnor2na phi2_ng_pre phase2 vss vss sg13_lv_nmos w=0.3u l=0.13u          ; as phase 1
xnor2nb phi2_ng_pre phi2_pg_inv vss vss sg13_lv_nmos w=0.3u l=0.13u     ; as phase 1
xngi2p phi2_ng_inv phi2_ng_pre vin vin sg13_lv_pmos w=1u l=0.13u        ; as phase 1
xngi2n phi2_ng_inv phi2_ng_pre vss vss sg13_lv_nmos w=1.5u l=0.13u      ; as phase 1
xngo2p phi2_ng phi2_ng_inv vin vin sg13_lv_pmos w=5u l=0.13u ng=2       ; as phase 1
xngo2n phi2_ng phi2_ng_inv vss vss sg13_lv_nmos w=4u l=0.13u ng=2       ; as phase 1
xnand2pa phi2_pg_pre phase2 vin vin sg13_lv_pmos w=0.3u l=0.13u         ; as phase 1
xnand2pb phi2_pg_pre phi2_ng_inv vin vin sg13_lv_pmos w=0.3u l=0.13u    ; as phase 1
xnand2na phi2_pg_pre phase2 phi2_nand_mid vss sg13_lv_nmos w=1.2u l=0.13u ; as phase 1
xnand2nb phi2_nand_mid phi2_ng_inv vss vss sg13_lv_nmos w=1.2u l=0.13u  ; as phase 1
xpgi2p phi2_pg_inv phi2_pg_pre vin vin sg13_lv_pmos w=2u l=0.13u        ; as phase 1
xpgi2n phi2_pg_inv phi2_pg_pre vss vss sg13_lv_nmos w=1u l=0.13u        ; as phase 1
xpgo2p phi2_pg phi2_pg_inv vin vin sg13_lv_pmos w=4u l=0.13u ng=2       ; as phase 1
xpgo2n phi2_pg phi2_pg_inv vss vss sg13_lv_nmos w=5u l=0.13u ng=2       ; as phase 1

* CLOCK DETECTOR
* Each clk period moves a quarter of the remaining headroom from charge onto detect, and the leak empties detect when clk stops.
* The leak is a PMOS because a long NMOS leaks 2.5 nA at ff 70 C, more than the bucket delivers.
xfill charge clk vin vin sg13_lv_pmos w=0.3u l=1u                       ; long L cuts the off current to 0.6 pA, a twentieth of the leak
xdump detect clk_inv charge vin sg13_lv_pmos w=0.3u l=1u                ; as xfill
xcharge charge vss cap_cmim w=4.2u l=4.2u                               ; 26 fF bucket, 0.26 of the total
xdetect detect vss cap_cmim w=7u l=7u                                   ; 74 fF, linear so the step count holds at any vin
xleak vss detect detect vin sg13_lv_pmos w=0.5u l=0.13u                 ; off PMOS tracks the switch leakage over corners, 12 pA at tt and 0.7 nA at ff 70 C

* SCHMITT TRIGGER
* Trips up at about 0.63 vin and back at about 0.43 vin, so release takes four to five clk periods.
xschp1 schmitt_p detect vin vin sg13_lv_pmos w=0.3u l=0.13u             ; small, input sits near a rail
xschp2 hold detect schmitt_p vin sg13_lv_pmos w=0.3u l=0.13u            ; small
xschp3 schmitt_p hold vss vin sg13_lv_pmos w=0.3u l=0.13u               ; feedback, sets the falling threshold
xschn1 schmitt_n detect vss vss sg13_lv_nmos w=0.3u l=0.13u             ; small
xschn2 hold detect schmitt_n vss sg13_lv_nmos w=0.3u l=0.13u            ; small
xschn3 schmitt_n hold vin vss sg13_lv_nmos w=0.3u l=0.13u               ; feedback, sets the rising threshold

* WIRE LOADS
* Local routing of about 10 um on each inner node. Without it the regenerative stages switch
* in picoseconds and the solver stops with 'timestep too small'.
xwclk_pass clk_pass vss cparasitic c=2f
xwclk_inv clk_inv vss cparasitic c=2f
xwphase1_inv phase1_inv vss cparasitic c=2f
xwphase2_inv phase2_inv vss cparasitic c=2f
xwphase1_mid phase1_mid vss cparasitic c=2f
xwhold hold vss cparasitic c=2f
xwphase1 phase1 vss cparasitic c=2f
xwphase2_mid phase2_mid vss cparasitic c=2f
xwphase2 phase2 vss cparasitic c=2f
xwphi1_nor_mid phi1_nor_mid vss cparasitic c=2f
xwphi1_pg_inv phi1_pg_inv vss cparasitic c=2f
xwphi1_ng_pre phi1_ng_pre vss cparasitic c=2f
xwphi1_ng_inv phi1_ng_inv vss cparasitic c=2f
xwphi1_pg_pre phi1_pg_pre vss cparasitic c=2f
xwphi1_nand_mid phi1_nand_mid vss cparasitic c=2f
xwphi2_nor_mid phi2_nor_mid vss cparasitic c=2f
xwphi2_pg_inv phi2_pg_inv vss cparasitic c=2f
xwphi2_ng_pre phi2_ng_pre vss cparasitic c=2f
xwphi2_ng_inv phi2_ng_inv vss cparasitic c=2f
xwphi2_pg_pre phi2_pg_pre vss cparasitic c=2f
xwphi2_nand_mid phi2_nand_mid vss cparasitic c=2f
xwcharge charge vss cparasitic c=2f
xwdetect detect vss cparasitic c=2f
xwschmitt_p schmitt_p vss cparasitic c=2f
xwschmitt_n schmitt_n vss cparasitic c=2f

.ends malup_drv
