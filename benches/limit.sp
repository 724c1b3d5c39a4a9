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
+ v(xlim.mirror) v(xlim.div3) v(xlim.mirrortop) v(xlim.mirror1) v(xlim.mirror2) v(xlim.mirror3)
+ v(xlim.mirror4) v(xlim.mirror5) v(xlim.mirror6) v(xlim.mirror7) v(xlim.mirror8) v(xlim.mirror9)
+ v(xlim.mirror10) v(xlim.mirror11) v(xlim.mirror12) v(xlim.mirror13) v(xlim.mirror14)
+ v(xlim.mirror15) v(xlim.ref) v(xlim.tail) v(xlim.junction) v(xlim.refdiode1) v(xlim.refdiode2)
+ v(xlim.refdiode3) v(xlim.sense) v(xlim.hyst) v(xlim.hyst1) v(xlim.hyst2) v(xlim.hyst3)
+ v(xlim.hyst4) v(xlim.hyst5) v(xlim.hyst6) v(xlim.hyst7) v(xlim.hyst8) v(xlim.hyst9) v(xlim.hyst10)
+ v(xlim.hyst11) v(xlim.div5) v(xlim.div4) v(xlim.div2) v(xlim.div1) v(xlim.mirrorout) v(xlim.pbias)
+ v(xlim.bias1) v(xlim.bias2) v(xlim.bias3) v(xlim.bias4) v(xlim.bias5) v(xlim.bias6) v(xlim.bias7)
+ v(xlim.firstbias) v(xlim.fullb) v(xlim.outtop)
.tran 100n {ramp + 80u} 0 200n

.control
run
let ivin = i(vmeterin)
let ivout = i(vmeterout)
set wr_singlescale
set wr_vecnames
wrdata limit.dat vin vout full ibias ivin ivout bottom top near far xlim.mirror xlim.div3 xlim.mirrortop xlim.mirror1 xlim.mirror2 xlim.mirror3 xlim.mirror4 xlim.mirror5 xlim.mirror6 xlim.mirror7 xlim.mirror8 xlim.mirror9 xlim.mirror10 xlim.mirror11 xlim.mirror12 xlim.mirror13 xlim.mirror14 xlim.mirror15 xlim.ref xlim.tail xlim.junction xlim.refdiode1 xlim.refdiode2 xlim.refdiode3 xlim.sense xlim.hyst xlim.hyst1 xlim.hyst2 xlim.hyst3 xlim.hyst4 xlim.hyst5 xlim.hyst6 xlim.hyst7 xlim.hyst8 xlim.hyst9 xlim.hyst10 xlim.hyst11 xlim.div5 xlim.div4 xlim.div2 xlim.div1 xlim.mirrorout xlim.pbias xlim.bias1 xlim.bias2 xlim.bias3 xlim.bias4 xlim.bias5 xlim.bias6 xlim.bias7 xlim.firstbias xlim.fullb xlim.outtop
.endc
.end
