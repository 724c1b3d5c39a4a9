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
.tran 20n {runtime} 0 50n uic

.control
* stop 15 us after vout passes 0.9 V, at least a clock period
stop when v(vout) > 0.9
run
let last = length(time) - 1
let crossed = time[last]
if v(vout)[last] > 0.9
  delete all
  let finish = crossed + 15e-6
  stop when time > $&finish
  resume
end
let clk = v(xdut.clk)
let iout = i(vport)
* the ring's bias diode carries Iref and never reverses
let iref = @n.xdut.xosc.xndiode.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata startup.dat vin vout clk iout iref
.endc
.end
