* parallel in drain, source and bulk, but with another gate or another length
.subckt apart d g1 g2 s
X0 d g1 s s sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=3u l=0.5u pre_layout=0
X1 d g2 s s sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=3u l=0.5u pre_layout=0
X2 s g1 d s sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=3u l=1u pre_layout=0
X3 d g1 s s sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=3u l=0.5u pre_layout=0
.ends apart
