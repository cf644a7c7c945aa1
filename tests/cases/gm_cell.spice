.subckt gm_cell vdd vss wp wn vc vbn vcn pwm sum_p sum_n dump
Xtail_ta1_g0 ta vcn tc vss sg13_lv_nmos w=2.7u l=5u ng=1 m=1
Xtail_tb1_g0 tc vbn tx vss sg13_lv_nmos w=2.7u l=5u ng=1 m=1
Xtail_tb2_g0 tx vbn tm vss sg13_lv_nmos w=2.7u l=5u ng=1 m=1
Xtail_ta2_g0 tm vbn vss vss sg13_lv_nmos w=2.7u l=5u ng=1 m=1
Xdegeneration_dp1_g0 sp vc ta vss sg13_lv_nmos w=3u l=4.5u ng=1 m=1
Xdegeneration_dn1_g0 sn vc ta vss sg13_lv_nmos w=3u l=4.5u ng=1 m=1
Xdegeneration_dn2_g0 sn vc ta vss sg13_lv_nmos w=3u l=4.5u ng=1 m=1
Xdegeneration_dp2_g0 sp vc ta vss sg13_lv_nmos w=3u l=4.5u ng=1 m=1
Xpair_p1_g0 dp wp sp vss sg13_lv_nmos w=4u l=3u ng=1 m=1
Xpair_n1_g0 dn wn sn vss sg13_lv_nmos w=4u l=3u ng=1 m=1
Xpair_n2_g0 dn wn sn vss sg13_lv_nmos w=4u l=3u ng=1 m=1
Xpair_p2_g0 dp wp sp vss sg13_lv_nmos w=4u l=3u ng=1 m=1
Xsteer_g0 sum_p pwm_b dp vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xsteer_g1 dp pwm dump vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xsteer_g2 dump pwm dn vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xsteer_g3 dn pwm_b sum_n vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xinvp_g0 pwm_b pwm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xinvn_g0 pwm_b pwm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
