.subckt stage s a b
X0 b a s s sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u l=0.3u pre_layout=0
.ends stage
