.SUBCKT gm_cell vdd vss wp wn vc vbn vcn pwm sum_p sum_n dump
Mtail_ta1_g0 ta vcn tc sub sg13_lv_nmos w=2.7u l=5u ng=1 m=1
Mtail_tb1_g0 tc vbn tx sub sg13_lv_nmos w=2.7u l=5u ng=1 m=1
Mtail_tb2_g0 tx vbn tm sub sg13_lv_nmos w=2.7u l=5u ng=1 m=1
Mtail_ta2_g0 tm vbn vss sub sg13_lv_nmos w=2.7u l=5u ng=1 m=1
Mdegeneration_dp1_g0 sp vc ta sub sg13_lv_nmos w=3u l=4.5u ng=1 m=1
Mdegeneration_dn1_g0 sn vc ta sub sg13_lv_nmos w=3u l=4.5u ng=1 m=1
Mdegeneration_dn2_g0 sn vc ta sub sg13_lv_nmos w=3u l=4.5u ng=1 m=1
Mdegeneration_dp2_g0 sp vc ta sub sg13_lv_nmos w=3u l=4.5u ng=1 m=1
Mpair_p1_g0 dp wp sp sub sg13_lv_nmos w=4u l=3u ng=1 m=1
Mpair_n1_g0 dn wn sn sub sg13_lv_nmos w=4u l=3u ng=1 m=1
Mpair_n2_g0 dn wn sn sub sg13_lv_nmos w=4u l=3u ng=1 m=1
Mpair_p2_g0 dp wp sp sub sg13_lv_nmos w=4u l=3u ng=1 m=1
Rptap_ring vss sub ptap1 A=104.8p P=262u w=0.8u l=131u
Msteer_g0 sum_p pwm_b dp nw sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Msteer_g1 dp pwm dump nw sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Msteer_g2 dump pwm dn nw sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Msteer_g3 dn pwm_b sum_n nw sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Minvp_g0 pwm_b pwm vdd nw sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Minvn_g0 pwm_b pwm vss sub sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Rntap_ring vdd nw ntap1 A=21.1p P=42.2u w=1u l=21.1u
.ENDS
