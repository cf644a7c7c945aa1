.SUBCKT inv in out vdd vss
Rtap_sub vss sub ptap1 A=0.6084p P=3.12u w=0.78u l=0.78u
Rtap_well vdd nwell ntap1 A=0.6084p P=3.12u w=0.78u l=0.78u
Mmn out in vss sub sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Mmp out in vdd nwell sg13_lv_pmos w=2u l=0.13u ng=2 m=1
Ccload out vss cap_cmim w=5u l=5u m=1
.ENDS
