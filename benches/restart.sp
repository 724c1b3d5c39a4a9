MALUP restart after the harvester drops out
.param iload=100n
.param dropout=250u drain=1u
.include cells/malup.spice

* HARVESTER AND LOAD
* Vin runs settled for 20 us, falls to 0 V in 50 us, stays there for the dropout and
* returns with the 50 us edge of the start-up bench. The load draws the extra drain current
* until Vin returns, so that vout empties in a short run and the clock detector has little
* time to bleed.
.param back={70u + dropout}
vsrc src 0 pwl(0 {vdd} 20u {vdd} 70u 0 {back} 0 {back + 50u} {vdd})
rsrc src vin 20k
xdut vin vpump 0 malup
vport vpump vout 0
cload vout 0 100p
vmeter vout nload 0
bload nload 0 i = ({iload} + {drain} * u({back} - time)) * min(1, max(v(nload), 0) / 0.05)

* RUNNING BEFORE THE DROPOUT
.param from_below = 0 vtop = 10
.include benches/steady_state.inc

* END OF RUN
* The run must not stop and resume, because resume writes the .ic above back into the solution
* that Newton starts from. This timer counts microseconds once vout is back above 0.9 V after the
* return, and a single stop ends the run there, where every figure ends.
btimer 0 timer i = 1u * u(time - {back}) * u(v(vout) - 0.9)
ctimer timer 0 1p
rtimer timer 0 1T
.ic v(timer)=0

.save v(timer) v(src) v(vin) v(vout) v(xdut.clk) i(vport) @n.xdut.xosc.xndiode.nsg13_lv_nmos[ids]
+ v(xdut.xdrv.clamp)
+ v(xdut.p1) v(xdut.p2) v(xdut.phi1_pg) v(xdut.phi1_ng) v(xdut.phi2_pg) v(xdut.phi2_ng)
+ v(xdut.xcore.a1) v(xdut.xcore.a2) v(xdut.xcore.a3) v(xdut.xcore.a4)
+ v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4)
+ v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3)
.tran 20n {back + 1.1m} 0 50n

.control
stop when v(timer) > 1e-3
run
let source = v(src)
let clk = v(xdut.clk)
let iout = i(vport)
let iref = @n.xdut.xosc.xndiode.nsg13_lv_nmos[ids]
let clamp = v(xdut.xdrv.clamp)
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
wrdata restart.dat source vin vout clk iout iref clamp p1 p2 phi1_pg phi1_ng phi2_pg phi2_ng a1 a2 a3 a4 b1 b2 b3 b4 s1 s2 s3
.endc
.end
