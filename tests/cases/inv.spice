.subckt inv in out vdd vss
Xmn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
Xcload out vss cap_cmim w=5u l=5u m=1
.ends
