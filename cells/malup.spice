.subckt malup vin vout vss

xref vin vlo ibias vss malup_ref
xosc vlo vin ibias clk vss malup_osc
xlim vin vout ibias full vss malup_lim
xdrv vin clk full phi1_pg phi1_ng phi2_pg phi2_ng p1 p2 vss malup_drv
xcore vin phi1_pg phi1_ng phi2_pg phi2_ng vout vss p1 p2 malup_core

* WIRE LOADS BETWEEN BLOCKS
xwvlo vlo vss cparasitic c=20f       ; 100 um of Metal2 from ref to ring
xwibias ibias vss cparasitic c=10f   ; short, ref beside osc
xwclk clk vss cparasitic c=15f       ; osc to drv
xwfull full vss cparasitic c=10f     ; limit to drv
xwp1 phi1_pg vss cparasitic c=40f    ; drv across to the core's final inverters
xwn1 phi1_ng vss cparasitic c=40f
xwp2 phi2_pg vss cparasitic c=40f
xwn2 phi2_ng vss cparasitic c=40f

.ends malup
