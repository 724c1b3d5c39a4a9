MALUP start-up from rest
.param iload=100n
.param edge=50u runtime=1.1m
.include cells/malup.spice

* HARVESTER AND LOAD
vsrc src 0 pwl(0 0 {edge} {vdd})
rsrc src vin 20k
xdut vin vpump 0 malup
vport vpump vout 0
cload vout 0 100p
vmeter vout nload 0
bload nload 0 i = {iload} * min(1, max(v(nload), 0) / 0.05)

.save v(vin) v(vout) v(xdut.clk) i(vport) @n.xdut.xosc.xndiode.nsg13_lv_nmos[ids]
+ v(xdut.p1) v(xdut.p2) v(xdut.phi1_pg) v(xdut.phi1_ng) v(xdut.phi2_pg) v(xdut.phi2_ng)
+ v(xdut.xcore.a1) v(xdut.xcore.a2) v(xdut.xcore.a3) v(xdut.xcore.a4)
+ v(xdut.xcore.b1) v(xdut.xcore.b2) v(xdut.xcore.b3) v(xdut.xcore.b4)
+ v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3)
* KLU gives the default solver's figures to four digits in about 4% less CPU time. The run
* starts from uic, so there is no operating point whose path the solver could change.
.options klu
.tran 20n {runtime} 0 50n uic

.control
* Every figure ends where vout passes 0.9 V, so the run stops there. The final reference current
* is then taken over the last clock period before that point.
stop when v(vout) > 0.9
run
let clk = v(xdut.clk)
let iout = i(vport)
* the ring's bias diode carries Iref and never reverses
let iref = @n.xdut.xosc.xndiode.nsg13_lv_nmos[ids]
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
wrdata startup.dat vin vout clk iout iref p1 p2 phi1_pg phi1_ng phi2_pg phi2_ng a1 a2 a3 a4 b1 b2 b3 b4 s1 s2 s3
.endc
.end
