MALUP output limit on a slow vout triangle, then a dropout and a start-up
.param fast=3 slow=1 top=2.05 bottom=1.5 stress=2.1

* HARVESTER AND REFERENCE
* The reference runs from its operating point. One NMOS of the oscillator's bias-diode size
* stands in for the ring, which is the only other load on ibias in the macro.
vsrc src 0 pwl(0 {vdd} 1550u {vdd} 1600u 0 1870u 0 1920u {vdd})
rsrc src vin 20k
xref vin vlo ibias 0 malup_ref
xbiasload ibias ibias 0 0 sg13_lv_nmos w=2.5u l=20u

* OUTPUT
* Rising and falling at the pump's slope (mV/us), then at a third of it, then held at the stress
* level while the pin drops out. The store then drains at 10 mV/us, as fast as the return
* bench's 1 uA empties it, before the pin ramps up again.
.param swing={top - bottom}
.param rise1={20u + 1u * swing / fast * 1000}
.param fall1={rise1 + 10u + 1u * swing / fast * 1000}
.param rise2={fall1 + 10u + 1u * swing / slow * 1000}
.param fall2={rise2 + 10u + 1u * swing / slow * 1000}
vdrive drive 0 pwl(0 {bottom} 20u {bottom} {rise1} {top} {rise1 + 10u} {top} {fall1} {bottom}
+ {fall1 + 10u} {bottom} {rise2} {top} {rise2 + 10u} {top} {fall2} {bottom} {fall2 + 10u} {bottom}
+ 1546.67u {stress} 1650u {stress} 1860u 0)
rdrive drive vout 10k
cout vout 0 100p

* LIMIT
vmeterin vin limin 0
vmeterout vout limout 0
xlim limin limout ibias full 0 malup_lim
cfull full 0 5f

.save v(vin) v(vout) v(full) v(ibias) i(vmeterin) i(vmeterout) v(xlim.stack1) v(xlim.stack2)
+ v(xlim.sense) v(xlim.sink1) v(xlim.sink2) v(xlim.sink3) v(xlim.hyst) v(xlim.hyst2)
+ v(xlim.fullb) v(xlim.starve1) v(xlim.starve2)
.tran 100n 1950u 0 200n

.control
run
let ivin = i(vmeterin)
let ivout = i(vmeterout)
set wr_singlescale
set wr_vecnames
wrdata limit.dat vin vout full ibias ivin ivout xlim.stack1 xlim.stack2 xlim.sense xlim.sink1 xlim.sink2 xlim.sink3 xlim.hyst xlim.hyst2 xlim.fullb xlim.starve1 xlim.starve2
.endc
.end
