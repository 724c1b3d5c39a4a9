.subckt pair vout a b c vss
xmn a b vss vss sg13_lv_nmos w=1u l=0.5u ng=1   ; ground-referred
xmp c a vout
+ vout sg13_lv_pmos w=2u l=0.3u ng=2            ; continued line
xcap a c cap_cmim w=10u l=10u
.ends pair
