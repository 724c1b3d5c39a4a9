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

* EXPECTED STEADY STATE
.param from_below = 1
.include benches/steady_state.inc

.save v(vin) v(vout) v(xdut.clk) i(vsrc) i(vmeter)

* CORE SUPPLY CURRENT
* PSP reports ids in its own source-drain orientation, and sdint gives the sign at each point.
* The core draws from vin through its final PMOS, its first-stage NMOS and the reservoir's gate leakage.
.save @n.xdut.xcore.xmp1.nsg13_lv_pmos[sdint] @n.xdut.xcore.xmp1.nsg13_lv_pmos[ids] @n.xdut.xcore.xmp2.nsg13_lv_pmos[sdint] @n.xdut.xcore.xmp2.nsg13_lv_pmos[ids]
.save @n.xdut.xcore.xmna1.nsg13_lv_nmos[sdint] @n.xdut.xcore.xmna1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmnb1.nsg13_lv_nmos[sdint] @n.xdut.xcore.xmnb1.nsg13_lv_nmos[ids]
.save @n.xdut.xcore.xmr1.nsg13_lv_nmos[igs] @n.xdut.xcore.xmr1.nsg13_lv_nmos[igd] @n.xdut.xcore.xmr1.nsg13_lv_nmos[igb] @n.xdut.xcore.xmr2.nsg13_lv_nmos[igs]
.save @n.xdut.xcore.xmr2.nsg13_lv_nmos[igd] @n.xdut.xcore.xmr2.nsg13_lv_nmos[igb] @n.xdut.xcore.xmr3.nsg13_lv_nmos[igs] @n.xdut.xcore.xmr3.nsg13_lv_nmos[igd]
.save @n.xdut.xcore.xmr3.nsg13_lv_nmos[igb] @n.xdut.xcore.xmr4.nsg13_lv_nmos[igs] @n.xdut.xcore.xmr4.nsg13_lv_nmos[igd] @n.xdut.xcore.xmr4.nsg13_lv_nmos[igb]
.save @n.xdut.xcore.xmr5.nsg13_lv_nmos[igs] @n.xdut.xcore.xmr5.nsg13_lv_nmos[igd] @n.xdut.xcore.xmr5.nsg13_lv_nmos[igb]
.tran 20n 0.6m 0 50n

.control
run
let ipin = -i(vsrc)
let iout = i(vmeter)
let clk = v(xdut.clk)
let icore = @n.xdut.xcore.xmp1.nsg13_lv_pmos[sdint] * @n.xdut.xcore.xmp1.nsg13_lv_pmos[ids] + @n.xdut.xcore.xmp2.nsg13_lv_pmos[sdint] * @n.xdut.xcore.xmp2.nsg13_lv_pmos[ids]
let icore = icore - @n.xdut.xcore.xmna1.nsg13_lv_nmos[sdint] * @n.xdut.xcore.xmna1.nsg13_lv_nmos[ids] - @n.xdut.xcore.xmnb1.nsg13_lv_nmos[sdint] * @n.xdut.xcore.xmnb1.nsg13_lv_nmos[ids]
let icore = icore + @n.xdut.xcore.xmr1.nsg13_lv_nmos[igs] + @n.xdut.xcore.xmr1.nsg13_lv_nmos[igd] + @n.xdut.xcore.xmr1.nsg13_lv_nmos[igb] + @n.xdut.xcore.xmr2.nsg13_lv_nmos[igs] + @n.xdut.xcore.xmr2.nsg13_lv_nmos[igd]
let icore = icore + @n.xdut.xcore.xmr2.nsg13_lv_nmos[igb] + @n.xdut.xcore.xmr3.nsg13_lv_nmos[igs] + @n.xdut.xcore.xmr3.nsg13_lv_nmos[igd] + @n.xdut.xcore.xmr3.nsg13_lv_nmos[igb] + @n.xdut.xcore.xmr4.nsg13_lv_nmos[igs]
let icore = icore + @n.xdut.xcore.xmr4.nsg13_lv_nmos[igd] + @n.xdut.xcore.xmr4.nsg13_lv_nmos[igb] + @n.xdut.xcore.xmr5.nsg13_lv_nmos[igs] + @n.xdut.xcore.xmr5.nsg13_lv_nmos[igd] + @n.xdut.xcore.xmr5.nsg13_lv_nmos[igb]
set wr_singlescale
set wr_vecnames
wrdata convert.dat vin vout clk ipin iout icore
.endc
.end
