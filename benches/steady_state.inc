* The pin sits below the source by the pump's input and the blocks' own draw. With
* from_below = 1 the stages start just below the ss, 0 C step (0.785 of the pin at 200 nA), the
* lowest of the corners, so that vout rises into its window at every corner and a figure taken
* before it has settled errs low; otherwise they start at the tt step at 230 kHz. Plate 1 starts
* low and plate 2 high and the hold released. The reference and the ring bias carry no initial
* condition, so the operating point puts them where they settle at each corner and sample. The
* ring starts alternately low and high with its one edge at stage 1: left to the operating point
* it sits at its DC balance, and the first swing out of that balance stopped ngspice with a
* timestep too small at ff, 70 C, 0.60 V in two of three slightly moved starts. The plate clamps'
* gate starts at vss, above the level that the plate pump takes it to, so their leak errs high.
.param vpin = {vdd - 20k * (5 * iload + 1.1p * 230k + 100n)}
.param vstep = {from_below ? 0.8 * vpin - iload / (2 * 14p * 230k) : 0.99 * vpin - 0.4 * iload / (14p * 230k)}
.ic v(vin)={vpin} v(vout)={vpin + 4 * vstep}
+ v(xdut.xcore.s1)={vpin + vstep} v(xdut.xcore.s2)={vpin + 2 * vstep} v(xdut.xcore.s3)={vpin + 3 * vstep}
+ v(xdut.xcore.a1)={vpin} v(xdut.xcore.a2)={vpin + vstep}
+ v(xdut.xcore.a3)={vpin + 2 * vstep} v(xdut.xcore.a4)={vpin + 3 * vstep}
+ v(xdut.xcore.b1)={vpin + vstep} v(xdut.xcore.b2)={vpin + 2 * vstep}
+ v(xdut.xcore.b3)={vpin + 3 * vstep} v(xdut.xcore.b4)={vpin + 4 * vstep}
+ v(xdut.p1)=0 v(xdut.p2)={vpin}
+ v(xdut.xdrv.run)={vpin} v(xdut.xdrv.idle)=0 v(xdut.xdrv.bkt)=0 v(xdut.xdrv.rst)=0
+ v(xdut.xdrv.clamp)=0
+ v(xdut.xosc.ring1)=0 v(xdut.xosc.ring2)={vpin} v(xdut.xosc.ring3)=0
+ v(xdut.xosc.ring4)={vpin} v(xdut.xosc.ring5)={vpin}
