MALUP settle: a long run whose end is a settled start
.param iload=200n runtime=1.2m
.include cells/malup.spice

* HARVESTER AND LOAD
vsrc src 0 {vdd}
rsrc src vin 20k
xdut vin vout 0 malup
cload vout 0 100p
vmeter vout nload 0
bload nload 0 i = {iload} * min(1, max(v(nload), 0) / 0.05)

* START, the table's entry where there is one
.param from_below = 0 vtop = 10
.include benches/steady_state.inc

.save v(vin) v(vout) v(xdut.clk) v(xdut.full) v(xdut.p1) v(xdut.p2)
+ v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.a1) v(xdut.xcore.a2) v(xdut.xcore.a3)
+ v(xdut.xcore.a4) v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4)
+ v(xdut.xdrv.run) v(xdut.xdrv.idle) v(xdut.xdrv.bkt) v(xdut.xdrv.rst) v(xdut.xdrv.clamp)
+ v(xdut.xosc.ring1) v(xdut.xosc.ring2) v(xdut.xosc.ring3) v(xdut.xosc.ring4) v(xdut.xosc.ring5)
.tran 20n {runtime} 0 50n

.control
* the start depends on the temperature, which only a solved circuit reports
tran 1p 1p
let celsius = @rsrc[temp]
alterparam celsius = $&celsius
reset
run
let clk = v(xdut.clk)
let full = v(xdut.full)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let s1 = v(xdut.xcore.s1)
let s2 = v(xdut.xcore.s2)
let s3 = v(xdut.xcore.s3)
let a1 = v(xdut.xcore.a1)
let a2 = v(xdut.xcore.a2)
let a3 = v(xdut.xcore.a3)
let a4 = v(xdut.xcore.a4)
let b1 = v(xdut.xcore.b1)
let b2 = v(xdut.xcore.b2)
let b3 = v(xdut.xcore.b3)
let b4 = v(xdut.xcore.b4)
let hold_run = v(xdut.xdrv.run)
let idle = v(xdut.xdrv.idle)
let bkt = v(xdut.xdrv.bkt)
let rst = v(xdut.xdrv.rst)
let clamp = v(xdut.xdrv.clamp)
let ring1 = v(xdut.xosc.ring1)
let ring2 = v(xdut.xosc.ring2)
let ring3 = v(xdut.xosc.ring3)
let ring4 = v(xdut.xosc.ring4)
let ring5 = v(xdut.xosc.ring5)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vin vout clk full p1 p2 s1 s2 s3 a1 a2 a3 a4 b1 b2 b3 b4 hold_run idle bkt rst clamp ring1 ring2 ring3 ring4 ring5
.endc
.end
