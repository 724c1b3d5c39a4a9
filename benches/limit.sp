MALUP output limit on slow vout ramps, then a dropout and a start-up
.param fast=3 slow=1 settle=0.25 top=2.05 bottom=1.5 near=1.65 far=2.0 stress=2.1

* TIMES
* Ramps at the pump's slope (mV/us) and at a third of it, then a settling ramp at a twelfth
* across the thresholds, each rising and falling. Then vout is held at the stress level while
* the pin drops out, and drains at 10 mV/us, as fast as the return bench's 1 uA empties it,
* before the pin ramps up again. The levels suit the sign-off corners. A run at the crossing
* corners sets them from 1.2 to 2.6 V, and the deck prints them on nodes for the post script.
.param swing={top - bottom}
.param rise1={20u + 1u * swing / fast * 1000}
.param fall1={rise1 + 10u + 1u * swing / fast * 1000}
.param rise2={fall1 + 10u + 1u * swing / slow * 1000}
.param fall2={rise2 + 10u + 1u * swing / slow * 1000}
.param start3={fall2 + 10u}
.param near3={start3 + 1u * (near - bottom) / fast * 1000}
.param far3={near3 + 1u * (far - near) / settle * 1000}
.param rise3={far3 + 1u * (top - far) / fast * 1000}
.param back3={rise3 + 10u + 1u * (top - far) / fast * 1000}
.param low3={back3 + 1u * (far - near) / settle * 1000}
.param fall3={low3 + 1u * (near - bottom) / fast * 1000}
.param dropout={fall3 + 30u}
.param drain={dropout + 100u}
.param empty={drain + 210u}
.param ramp={empty + 10u}

* LEVELS
vbottom bottom 0 {bottom}
vtop top 0 {top}
vnear near 0 {near}
vfar far 0 {far}

* HARVESTER AND REFERENCE
* The reference runs from its operating point. The ring is left out, and one NMOS of the
* oscillator's bias-diode size stands in for its diode, the load that ibias carries in the macro.
vsrc src 0 pwl(0 {vdd} {dropout} {vdd} {dropout + 50u} 0 {ramp} 0 {ramp + 50u} {vdd})
rsrc src vin 20k
xref vin vlo ibias 0 malup_ref
xbiasload ibias ibias 0 0 sg13_lv_nmos w=2.5u l=20u

* OUTPUT
vdrive drive 0 pwl(0 {bottom} 20u {bottom} {rise1} {top} {rise1 + 10u} {top} {fall1} {bottom}
+ {fall1 + 10u} {bottom} {rise2} {top} {rise2 + 10u} {top} {fall2} {bottom} {start3} {bottom}
+ {near3} {near} {far3} {far} {rise3} {top} {rise3 + 10u} {top} {back3} {far} {low3} {near}
+ {fall3} {bottom} {fall3 + 20u} {stress} {drain} {stress} {empty} 0)
rdrive drive vout 10k
cout vout 0 100p

* LIMIT
vmeterin vin limin 0
vmeterout vout limout 0
xlim limin limout ibias full 0 malup_lim
cfull full 0 5f

.save v(vin) v(vout) v(full) v(ibias) i(vmeterin) i(vmeterout) v(bottom) v(top) v(near) v(far)
+ v(xlim.upper1) v(xlim.upper2) v(xlim.upper3) v(xlim.stack1) v(xlim.lower1) v(xlim.lower2) v(xlim.lower3)
+ v(xlim.stack2) v(xlim.sense) v(xlim.sink1) v(xlim.sink2) v(xlim.sink3) v(xlim.hyst) v(xlim.hyst2)
+ v(xlim.hyst3) v(xlim.hyst4) v(xlim.pbias) v(xlim.bias1) v(xlim.bias2) v(xlim.bias3) v(xlim.bias4) v(xlim.bias5)
+ v(xlim.bias6) v(xlim.bias7) v(xlim.bias8) v(xlim.bias9) v(xlim.bias10) v(xlim.bias11) v(xlim.bias12)
+ v(xlim.bias13) v(xlim.bias14) v(xlim.bias15) v(xlim.fullb) v(xlim.first1) v(xlim.first2) v(xlim.outtop) v(xlim.schmitt)
.tran 100n {ramp + 80u} 0 200n

.control
run
let ivin = i(vmeterin)
let ivout = i(vmeterout)
set wr_singlescale
set wr_vecnames
wrdata limit.dat vin vout full ibias ivin ivout bottom top near far xlim.upper1 xlim.upper2 xlim.upper3 xlim.stack1 xlim.lower1 xlim.lower2 xlim.lower3 xlim.stack2 xlim.sense xlim.sink1 xlim.sink2 xlim.sink3 xlim.hyst xlim.hyst2 xlim.hyst3 xlim.hyst4 xlim.pbias xlim.bias1 xlim.bias2 xlim.bias3 xlim.bias4 xlim.bias5 xlim.bias6 xlim.bias7 xlim.bias8 xlim.bias9 xlim.bias10 xlim.bias11 xlim.bias12 xlim.bias13 xlim.bias14 xlim.bias15 xlim.fullb xlim.first1 xlim.first2 xlim.outtop xlim.schmitt
.endc
.end
