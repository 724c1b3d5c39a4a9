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
.csparam back={back}
vsrc src 0 pwl(0 {vdd} 20u {vdd} 70u 0 {back} 0 {back + 50u} {vdd})
rsrc src vin 20k
xdut vin vpump 0 malup
vport vpump vout 0
cload vout 0 100p
vmeter vout nload 0
bload nload 0 i = ({iload} + {drain} * u({back} - time)) * min(1, max(v(nload), 0) / 0.05)

* RUNNING BEFORE THE DROPOUT
.param from_below = 0
.include benches/steady_state.inc

.save v(src) v(vin) v(vout) v(xdut.clk) i(vport) @n.xdut.xosc.xndiode.nsg13_lv_nmos[ids]
.tran 20n {back + 1.1m} 0 50n

.control
* run through the dropout, then stop 15 us after vout passes 0.9 V again
stop when time > $&back
run
delete all
stop when v(vout) > 0.9
resume
let last = length(time) - 1
let crossed = time[last]
if v(vout)[last] > 0.9
  delete all
  let finish = crossed + 15e-6
  stop when time > $&finish
  resume
end
let source = v(src)
let clk = v(xdut.clk)
let iout = i(vport)
let iref = @n.xdut.xosc.xndiode.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata restart.dat source vin vout clk iout iref
.endc
.end
