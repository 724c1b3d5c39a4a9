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
* Unloaded, the output limit holds the pump for a millisecond or more per cycle, so those points
* start from the equations at 1.70 V, below the limit's lower threshold, where a cycle releases the
* pump from its rest.
.param from_below = 1 vtop = {iload > 0 ? 10 : 1.70}
.include benches/steady_state.inc

* RUN LENGTH
* Unloaded at 0.40 V the limit cycle lasts about 50 us, so that point runs five cycles. The post
* script reads the planned length from the node runtime.
.param runtime = {iload == 0 && vdd < 0.5 ? 250u : 100u}
vruntime runtime 0 {runtime}

.save v(vin) v(vout) v(xdut.clk) v(xdut.full) v(runtime) i(vsrc) i(vmeter)
.tran 20n {runtime} 0 50n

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
wrdata convert.dat vin vout clk full ipin iout runtime
.endc
.end
