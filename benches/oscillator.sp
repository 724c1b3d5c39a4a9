MALUP oscillator in the settled macro
.param iload=200n
.include cells/malup.spice

* HARVESTER AND LOAD
vsrc src 0 {vdd}
rsrc src vin 20k
xdut vin vout 0 malup
cload vout 0 100p
vmeter vout nload 0
bload nload 0 i = {iload} * min(1, max(v(nload), 0) / 0.05)

* EXPECTED STEADY STATE
* The ring's frequency follows the pin, so the macro starts near its tt steady state, with the
* reference and the ring bias at their operating point. The clock rows judge a running pump, so
* vout starts low enough that it stays below the output limit for the whole run: at most 1.50 V
* at 0.40 V and 0.75 V at 0.60 V. Above 0.40 V the pin then sags by 100 to 200 mV while the pump
* charges vout, as it does in every burst of the limit's skip mode.
.param from_below = 0 vtop = {3.0 - 3.75 * vdd}
.include benches/steady_state.inc

* The ceiling sits on a node so that a run can set vtop. At ff, 0 C the limit holds the pump from
* about 1.37 V, so the crossing runs start vout lower there.
vceiling ceiling 0 {vtop}

.save v(vin) v(xdut.vlo) v(xdut.clk) v(xdut.xosc.ring5) v(xdut.p1) v(xdut.p2)

* RUN LENGTH
* The slowest ring, at ss_cold and 0.35 V with 200 nA, runs at 92.6 kHz (one-off oscillator run,
* extracted core). 38 us leave two whole periods after the 4 us settle down to 88 kHz, whatever
* the phase of the first edge.
.tran 20n 38u 0 50n

.control
run
let vlo = v(xdut.vlo)
let clk = v(xdut.clk)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let ring = v(xdut.xosc.ring5)
set wr_singlescale
set wr_vecnames
wrdata oscillator.dat vin vlo clk ring p1 p2
.endc
.end
