* three fingers of one PMOS, the middle one turned, beside a kept MIM and two wiring capacitors
.subckt stage s a b
X0 b a s s sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.3u pre_layout=0
X1 s a b s sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X2 a b cap_cmim l=48.3u w=48.3u
X3 b a s s sg13_lv_pmos ad=1.7p pd=10.68u
+ as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
Cw0 a b 4.34715e-15
Cw1 s a 1.1442e-16
.ends stage
