MALUP reverse mode: a charged store after the harvester is lost
.param store=1.766 open=0 step=2u length=10m
.include cells/malup.spice

* HARVESTER
* The source steps from vdd to 0 V at step. With open = 1 it sits behind 1 Tohm from the start,
* so the pin is left on the reservoir and its own capacitance, and no switch element is needed.
vsrc src 0 pwl(0 {vdd} {step} {vdd} {step + 1u} 0)
rsrc src vin {open ? 1T : 20k}

* STORE
xdut vin vout 0 malup
cstore vout 0 100n

* CHARGED START
* The store and the stages start from the settled-start equations, unloaded, with the four steps
* shared equally up to the store's level. The pump runs at the start, released.
.param iload=0 from_below=0 vtop={store}
.include benches/steady_state.inc

.save v(src) v(vin) v(vout) v(xdut.clk) v(xdut.full) v(xdut.p1) v(xdut.p2) v(xdut.xdrv.run)
* BRANCH CURRENTS

.tran 20n {length} 0 50n

.control
run
* FLOWS
set wr_singlescale
set wr_vecnames
* WRITE
.endc
.end
