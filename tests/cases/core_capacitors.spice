* flying capacitors as an extracted core lists them, two units on each node
.subckt malup_core vin phi1_pg phi1_ng phi2_pg phi2_ng vout vss p1 p2
X1 a1 p1 cap_cmim l=48.3u w=48.3u
X2 a1 p1 cap_cmim l=48.3u w=48.3u
X3 b1 p2 cap_cmim l=48.3u w=48.3u
X4 b1 p2 cap_cmim l=48.3u w=48.3u
X5 a2 p1 cap_cmim l=48.3u w=48.3u
X6 a2 p1 cap_cmim l=48.3u w=48.3u
X7 b2 p2 cap_cmim l=48.3u w=48.3u
X8 b2 p2 cap_cmim l=48.3u w=48.3u
X9 a3 p1 cap_cmim l=48.3u w=48.3u
X10 a3 p1 cap_cmim l=48.3u w=48.3u
X11 b3 p2 cap_cmim l=48.3u w=48.3u
X12 b3 p2 cap_cmim l=48.3u w=48.3u
X13 a4 p1 cap_cmim l=48.3u w=48.3u
X14 a4 p1 cap_cmim l=48.3u w=48.3u
X15 b4 p2 cap_cmim l=24.15u w=24.15u
X16 b4 p2 cap_cmim l=48.3u w=48.3u
X17 vin vss cap_cmim l=10u w=10u
.ends malup_core
