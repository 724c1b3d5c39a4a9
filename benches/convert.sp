MALUP convert: steady state behind 20 kohm
.param iload=200n
.include cells/malup.spice

* HARVESTER AND LOAD
vsrc src 0 {vdd}
rsrc src vin 20k
xdut vin vout 0 malup
cload vout 0 100p
vmeter vout nload 0
bload nload 0 i = {iload} * min(1, max(v(nload), 0) / 0.05)

* SETTLED START
.param from_below = 1 vtop = 10
.include benches/steady_state.inc

.save v(vin) v(vout) v(xdut.clk) v(xdut.full) i(vsrc) i(vmeter)

.tran 20n 0.1m 0 50n

.control
* the start depends on the temperature, which only a solved circuit reports
tran 1p 1p
let celsius = @rsrc[temp]
alterparam celsius = $&celsius
reset
run
let ipin = -i(vsrc)
let iout = i(vmeter)
let clk = v(xdut.clk)
let full = v(xdut.full)
set wr_singlescale
set wr_vecnames
wrdata convert.dat vin vout clk full ipin iout
.endc
.end
