* SETTLED START
* A point of the settled-start table (benches/steady_state_table.inc, made by `make settle`) starts
* from the state that a long run of the same point left: the deck's control block finds the
* temperature and sets celsius, and vdd, iload and celsius pick the entry. Any other point starts
* from the pump's equations at 230 kHz. The pin sits below the source by the pump's input and the
* blocks' own draw. With from_below = 1 the stages start just below the ss, 0 C step (0.785 of the
* pin at 200 nA), the lowest of the corners, so that vout rises into its window at every corner and
* a figure taken before it has settled errs low; otherwise they start at the tt step. vout starts
* no higher than vtop, so a deck can keep the output limit from holding the pump. Plate 1 starts
* low and plate 2 high and the hold released. The reference and the ring bias carry no initial
* condition, so the operating point puts them where they settle at each corner and sample. The
* ring starts alternately low and high with its one edge at stage 1: left to the operating point
* it sits at its DC balance, and the first swing out of that balance stopped ngspice with a
* timestep too small at ff, 70 C, 0.60 V in two of three slightly moved starts. The plate clamps'
* gate starts at vss, above the level that the plate pump takes it to, so their leak errs high.
.param celsius = -273
.param vpin = {vdd - 20k * (5 * iload + 1.1p * 230k + 100n)}
.param vstep_pump = {from_below ? 0.8 * vpin - iload / (2 * 14p * 230k) : 0.99 * vpin - 0.4 * iload / (14p * 230k)}
.param vstep = {min(vstep_pump, (vtop - vpin) / 4)}
.include benches/steady_state_table.inc

* EQUATIONS, for a point not in the table
.param equation_vin = {vpin}
.param equation_vout = {vpin + 4 * vstep}
.param equation_s1 = {vpin + vstep}
.param equation_s2 = {vpin + 2 * vstep}
.param equation_s3 = {vpin + 3 * vstep}
.param equation_a1 = {vpin}
.param equation_a2 = {vpin + vstep}
.param equation_a3 = {vpin + 2 * vstep}
.param equation_a4 = {vpin + 3 * vstep}
.param equation_b1 = {vpin + vstep}
.param equation_b2 = {vpin + 2 * vstep}
.param equation_b3 = {vpin + 3 * vstep}
.param equation_b4 = {vpin + 4 * vstep}
.param equation_p1 = 0
.param equation_p2 = {vpin}
.param equation_run = {vpin}
.param equation_idle = 0
.param equation_bkt = 0
.param equation_rst = 0
.param equation_clamp = 0
.param equation_full = 0
.param equation_ring1 = 0
.param equation_ring2 = {vpin}
.param equation_ring3 = 0
.param equation_ring4 = {vpin}
.param equation_ring5 = {vpin}

.ic v(vin)={settled ? table_vin : equation_vin} v(vout)={settled ? table_vout : equation_vout}
+ v(xdut.xcore.s1)={settled ? table_s1 : equation_s1} v(xdut.xcore.s2)={settled ? table_s2 : equation_s2}
+ v(xdut.xcore.s3)={settled ? table_s3 : equation_s3}
+ v(xdut.xcore.a1)={settled ? table_a1 : equation_a1} v(xdut.xcore.a2)={settled ? table_a2 : equation_a2}
+ v(xdut.xcore.a3)={settled ? table_a3 : equation_a3} v(xdut.xcore.a4)={settled ? table_a4 : equation_a4}
+ v(xdut.xcore.b1)={settled ? table_b1 : equation_b1} v(xdut.xcore.b2)={settled ? table_b2 : equation_b2}
+ v(xdut.xcore.b3)={settled ? table_b3 : equation_b3} v(xdut.xcore.b4)={settled ? table_b4 : equation_b4}
+ v(xdut.p1)={settled ? table_p1 : equation_p1} v(xdut.p2)={settled ? table_p2 : equation_p2}
+ v(xdut.xdrv.run)={settled ? table_run : equation_run} v(xdut.xdrv.idle)={settled ? table_idle : equation_idle}
+ v(xdut.xdrv.bkt)={settled ? table_bkt : equation_bkt} v(xdut.xdrv.rst)={settled ? table_rst : equation_rst}
+ v(xdut.xdrv.clamp)={settled ? table_clamp : equation_clamp} v(xdut.full)={settled ? table_full : equation_full}
+ v(xdut.xosc.ring1)={settled ? table_ring1 : equation_ring1} v(xdut.xosc.ring2)={settled ? table_ring2 : equation_ring2}
+ v(xdut.xosc.ring3)={settled ? table_ring3 : equation_ring3} v(xdut.xosc.ring4)={settled ? table_ring4 : equation_ring4}
+ v(xdut.xosc.ring5)={settled ? table_ring5 : equation_ring5}
