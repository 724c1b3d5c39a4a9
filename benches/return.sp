MALUP return of a weaker source to a full store
.param iload=200n vfull=1.95
.param after=0.35 dropout=0
.include cells/malup.spice

* HARVESTER AND LOAD
* With dropout = 0 the source steps from vdd to after over 50 us from 20 us. Otherwise it falls
* to 0 V over those 50 us, stays there for the dropout and returns to after with a 50 us edge. The
* second source cancels the first during the dropout and is 0 V throughout a step, where its
* times past 70 us only need to increase. The drop is written as 0 - after because ngspice reads
* a negated name after the ? of a conditional as positive.
.param drop = {dropout > 0 ? 0 - after : 0}
.param back = {70u + max(dropout, 1u)}
.param event = {dropout > 0 ? back : 20u}
vsrc src mid pwl(0 {vdd} 20u {vdd} 70u {after})
vdrop mid 0 pwl(0 0 20u 0 70u {drop} {back} {drop} {back + 50u} 0)
rsrc src vin 20k
xdut vin vout 0 malup
cload vout 0 100p
vmeter vout nload 0
bload nload 0 i = {iload} * min(1, max(v(nload), 0) / 0.05)

* FULL STORE, PUMP HELD
* The stages start in the pattern of the settled benches, with the pin 2 uA across 20 kohm below
* the source and the four steps shared equally up to vfull. A full store sits above the output
* limit, so the drive starts held with both plates low and full high; an operating point that
* contradicts the limit fails and starts the run from zero. The ring and the plate clamps' gate
* start as in the settled benches.
.param vpin = {vdd - 20k * 2u}
.param vstep = {(vfull - vpin) / 4}
.ic v(vin)={vpin} v(vout)={vfull}
+ v(xdut.xcore.s1)={vpin + vstep} v(xdut.xcore.s2)={vpin + 2 * vstep} v(xdut.xcore.s3)={vpin + 3 * vstep}
+ v(xdut.xcore.a1)={vpin} v(xdut.xcore.a2)={vpin + vstep}
+ v(xdut.xcore.a3)={vpin + 2 * vstep} v(xdut.xcore.a4)={vpin + 3 * vstep}
+ v(xdut.xcore.b1)={vpin + vstep} v(xdut.xcore.b2)={vpin + 2 * vstep}
+ v(xdut.xcore.b3)={vpin + 3 * vstep} v(xdut.xcore.b4)={vfull}
+ v(xdut.p1)=0 v(xdut.p2)=0
+ v(xdut.xdrv.run)=0 v(xdut.xdrv.idle)={vpin} v(xdut.xdrv.bkt)=0 v(xdut.xdrv.rst)=0
+ v(xdut.full)={vpin} v(xdut.xlim.fullb)=0
+ v(xdut.xdrv.clamp)=0
+ v(xdut.xosc.ring1)=0 v(xdut.xosc.ring2)={vpin} v(xdut.xosc.ring3)=0
+ v(xdut.xosc.ring4)={vpin} v(xdut.xosc.ring5)={vpin}

.save v(src) v(vin) v(vout) i(vsrc)
+ v(xdut.p1) v(xdut.p2) v(xdut.phi1_pg) v(xdut.phi1_ng) v(xdut.phi2_pg) v(xdut.phi2_ng)
+ v(xdut.xcore.a1) v(xdut.xcore.a2) v(xdut.xcore.a3) v(xdut.xcore.a4)
+ v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4)
+ v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3)
.tran 20n {event + 400u} 0 50n

.control
run
let source = v(src)
let ipin = -i(vsrc)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let phi1_pg = v(xdut.phi1_pg)
let phi1_ng = v(xdut.phi1_ng)
let phi2_pg = v(xdut.phi2_pg)
let phi2_ng = v(xdut.phi2_ng)
let a1 = v(xdut.xcore.a1)
let a2 = v(xdut.xcore.a2)
let a3 = v(xdut.xcore.a3)
let a4 = v(xdut.xcore.a4)
let b1 = v(xdut.xcore.b1)
let b2 = v(xdut.xcore.b2)
let b3 = v(xdut.xcore.b3)
let b4 = v(xdut.xcore.b4)
let s1 = v(xdut.xcore.s1)
let s2 = v(xdut.xcore.s2)
let s3 = v(xdut.xcore.s3)
set wr_singlescale
set wr_vecnames
wrdata return.dat source vin vout ipin p1 p2 phi1_pg phi1_ng phi2_pg phi2_ng a1 a2 a3 a4 b1 b2 b3 b4 s1 s2 s3
.endc
.end
