* pleqo one 15 um gate against three 5 um gates in series, nmos 2.8 um, 100 mismatch samples of each
* run with the kit's .spiceinit beside it: ngspice -b long_gate_mismatch.sp
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=7
.param vg=0.1

.subckt pair d g series single
xa series g a 0 sg13_lv_nmos w=2.8u l=5u
xb a g b 0 sg13_lv_nmos w=2.8u l=5u
xc b g 0 0 sg13_lv_nmos w=2.8u l=5u
xl single g 0 0 sg13_lv_nmos w=2.8u l=15u
.ends pair

vg g 0 {vg}
vd d 0 0.3
vs0 d s0 0
vl0 d l0 0
x0 d g s0 l0 pair
vs1 d s1 0
vl1 d l1 0
x1 d g s1 l1 pair
vs2 d s2 0
vl2 d l2 0
x2 d g s2 l2 pair
vs3 d s3 0
vl3 d l3 0
x3 d g s3 l3 pair
vs4 d s4 0
vl4 d l4 0
x4 d g s4 l4 pair
vs5 d s5 0
vl5 d l5 0
x5 d g s5 l5 pair
vs6 d s6 0
vl6 d l6 0
x6 d g s6 l6 pair
vs7 d s7 0
vl7 d l7 0
x7 d g s7 l7 pair
vs8 d s8 0
vl8 d l8 0
x8 d g s8 l8 pair
vs9 d s9 0
vl9 d l9 0
x9 d g s9 l9 pair
vs10 d s10 0
vl10 d l10 0
x10 d g s10 l10 pair
vs11 d s11 0
vl11 d l11 0
x11 d g s11 l11 pair
vs12 d s12 0
vl12 d l12 0
x12 d g s12 l12 pair
vs13 d s13 0
vl13 d l13 0
x13 d g s13 l13 pair
vs14 d s14 0
vl14 d l14 0
x14 d g s14 l14 pair
vs15 d s15 0
vl15 d l15 0
x15 d g s15 l15 pair
vs16 d s16 0
vl16 d l16 0
x16 d g s16 l16 pair
vs17 d s17 0
vl17 d l17 0
x17 d g s17 l17 pair
vs18 d s18 0
vl18 d l18 0
x18 d g s18 l18 pair
vs19 d s19 0
vl19 d l19 0
x19 d g s19 l19 pair
vs20 d s20 0
vl20 d l20 0
x20 d g s20 l20 pair
vs21 d s21 0
vl21 d l21 0
x21 d g s21 l21 pair
vs22 d s22 0
vl22 d l22 0
x22 d g s22 l22 pair
vs23 d s23 0
vl23 d l23 0
x23 d g s23 l23 pair
vs24 d s24 0
vl24 d l24 0
x24 d g s24 l24 pair
vs25 d s25 0
vl25 d l25 0
x25 d g s25 l25 pair
vs26 d s26 0
vl26 d l26 0
x26 d g s26 l26 pair
vs27 d s27 0
vl27 d l27 0
x27 d g s27 l27 pair
vs28 d s28 0
vl28 d l28 0
x28 d g s28 l28 pair
vs29 d s29 0
vl29 d l29 0
x29 d g s29 l29 pair
vs30 d s30 0
vl30 d l30 0
x30 d g s30 l30 pair
vs31 d s31 0
vl31 d l31 0
x31 d g s31 l31 pair
vs32 d s32 0
vl32 d l32 0
x32 d g s32 l32 pair
vs33 d s33 0
vl33 d l33 0
x33 d g s33 l33 pair
vs34 d s34 0
vl34 d l34 0
x34 d g s34 l34 pair
vs35 d s35 0
vl35 d l35 0
x35 d g s35 l35 pair
vs36 d s36 0
vl36 d l36 0
x36 d g s36 l36 pair
vs37 d s37 0
vl37 d l37 0
x37 d g s37 l37 pair
vs38 d s38 0
vl38 d l38 0
x38 d g s38 l38 pair
vs39 d s39 0
vl39 d l39 0
x39 d g s39 l39 pair
vs40 d s40 0
vl40 d l40 0
x40 d g s40 l40 pair
vs41 d s41 0
vl41 d l41 0
x41 d g s41 l41 pair
vs42 d s42 0
vl42 d l42 0
x42 d g s42 l42 pair
vs43 d s43 0
vl43 d l43 0
x43 d g s43 l43 pair
vs44 d s44 0
vl44 d l44 0
x44 d g s44 l44 pair
vs45 d s45 0
vl45 d l45 0
x45 d g s45 l45 pair
vs46 d s46 0
vl46 d l46 0
x46 d g s46 l46 pair
vs47 d s47 0
vl47 d l47 0
x47 d g s47 l47 pair
vs48 d s48 0
vl48 d l48 0
x48 d g s48 l48 pair
vs49 d s49 0
vl49 d l49 0
x49 d g s49 l49 pair
vs50 d s50 0
vl50 d l50 0
x50 d g s50 l50 pair
vs51 d s51 0
vl51 d l51 0
x51 d g s51 l51 pair
vs52 d s52 0
vl52 d l52 0
x52 d g s52 l52 pair
vs53 d s53 0
vl53 d l53 0
x53 d g s53 l53 pair
vs54 d s54 0
vl54 d l54 0
x54 d g s54 l54 pair
vs55 d s55 0
vl55 d l55 0
x55 d g s55 l55 pair
vs56 d s56 0
vl56 d l56 0
x56 d g s56 l56 pair
vs57 d s57 0
vl57 d l57 0
x57 d g s57 l57 pair
vs58 d s58 0
vl58 d l58 0
x58 d g s58 l58 pair
vs59 d s59 0
vl59 d l59 0
x59 d g s59 l59 pair
vs60 d s60 0
vl60 d l60 0
x60 d g s60 l60 pair
vs61 d s61 0
vl61 d l61 0
x61 d g s61 l61 pair
vs62 d s62 0
vl62 d l62 0
x62 d g s62 l62 pair
vs63 d s63 0
vl63 d l63 0
x63 d g s63 l63 pair
vs64 d s64 0
vl64 d l64 0
x64 d g s64 l64 pair
vs65 d s65 0
vl65 d l65 0
x65 d g s65 l65 pair
vs66 d s66 0
vl66 d l66 0
x66 d g s66 l66 pair
vs67 d s67 0
vl67 d l67 0
x67 d g s67 l67 pair
vs68 d s68 0
vl68 d l68 0
x68 d g s68 l68 pair
vs69 d s69 0
vl69 d l69 0
x69 d g s69 l69 pair
vs70 d s70 0
vl70 d l70 0
x70 d g s70 l70 pair
vs71 d s71 0
vl71 d l71 0
x71 d g s71 l71 pair
vs72 d s72 0
vl72 d l72 0
x72 d g s72 l72 pair
vs73 d s73 0
vl73 d l73 0
x73 d g s73 l73 pair
vs74 d s74 0
vl74 d l74 0
x74 d g s74 l74 pair
vs75 d s75 0
vl75 d l75 0
x75 d g s75 l75 pair
vs76 d s76 0
vl76 d l76 0
x76 d g s76 l76 pair
vs77 d s77 0
vl77 d l77 0
x77 d g s77 l77 pair
vs78 d s78 0
vl78 d l78 0
x78 d g s78 l78 pair
vs79 d s79 0
vl79 d l79 0
x79 d g s79 l79 pair
vs80 d s80 0
vl80 d l80 0
x80 d g s80 l80 pair
vs81 d s81 0
vl81 d l81 0
x81 d g s81 l81 pair
vs82 d s82 0
vl82 d l82 0
x82 d g s82 l82 pair
vs83 d s83 0
vl83 d l83 0
x83 d g s83 l83 pair
vs84 d s84 0
vl84 d l84 0
x84 d g s84 l84 pair
vs85 d s85 0
vl85 d l85 0
x85 d g s85 l85 pair
vs86 d s86 0
vl86 d l86 0
x86 d g s86 l86 pair
vs87 d s87 0
vl87 d l87 0
x87 d g s87 l87 pair
vs88 d s88 0
vl88 d l88 0
x88 d g s88 l88 pair
vs89 d s89 0
vl89 d l89 0
x89 d g s89 l89 pair
vs90 d s90 0
vl90 d l90 0
x90 d g s90 l90 pair
vs91 d s91 0
vl91 d l91 0
x91 d g s91 l91 pair
vs92 d s92 0
vl92 d l92 0
x92 d g s92 l92 pair
vs93 d s93 0
vl93 d l93 0
x93 d g s93 l93 pair
vs94 d s94 0
vl94 d l94 0
x94 d g s94 l94 pair
vs95 d s95 0
vl95 d l95 0
x95 d g s95 l95 pair
vs96 d s96 0
vl96 d l96 0
x96 d g s96 l96 pair
vs97 d s97 0
vl97 d l97 0
x97 d g s97 l97 pair
vs98 d s98 0
vl98 d l98 0
x98 d g s98 l98 pair
vs99 d s99 0
vl99 d l99 0
x99 d g s99 l99 pair

.control
foreach v 0.1 0.2
 alter vg dc = $v
 op
 echo sample $v 0 $&i(vs0) $&i(vl0)
 echo sample $v 1 $&i(vs1) $&i(vl1)
 echo sample $v 2 $&i(vs2) $&i(vl2)
 echo sample $v 3 $&i(vs3) $&i(vl3)
 echo sample $v 4 $&i(vs4) $&i(vl4)
 echo sample $v 5 $&i(vs5) $&i(vl5)
 echo sample $v 6 $&i(vs6) $&i(vl6)
 echo sample $v 7 $&i(vs7) $&i(vl7)
 echo sample $v 8 $&i(vs8) $&i(vl8)
 echo sample $v 9 $&i(vs9) $&i(vl9)
 echo sample $v 10 $&i(vs10) $&i(vl10)
 echo sample $v 11 $&i(vs11) $&i(vl11)
 echo sample $v 12 $&i(vs12) $&i(vl12)
 echo sample $v 13 $&i(vs13) $&i(vl13)
 echo sample $v 14 $&i(vs14) $&i(vl14)
 echo sample $v 15 $&i(vs15) $&i(vl15)
 echo sample $v 16 $&i(vs16) $&i(vl16)
 echo sample $v 17 $&i(vs17) $&i(vl17)
 echo sample $v 18 $&i(vs18) $&i(vl18)
 echo sample $v 19 $&i(vs19) $&i(vl19)
 echo sample $v 20 $&i(vs20) $&i(vl20)
 echo sample $v 21 $&i(vs21) $&i(vl21)
 echo sample $v 22 $&i(vs22) $&i(vl22)
 echo sample $v 23 $&i(vs23) $&i(vl23)
 echo sample $v 24 $&i(vs24) $&i(vl24)
 echo sample $v 25 $&i(vs25) $&i(vl25)
 echo sample $v 26 $&i(vs26) $&i(vl26)
 echo sample $v 27 $&i(vs27) $&i(vl27)
 echo sample $v 28 $&i(vs28) $&i(vl28)
 echo sample $v 29 $&i(vs29) $&i(vl29)
 echo sample $v 30 $&i(vs30) $&i(vl30)
 echo sample $v 31 $&i(vs31) $&i(vl31)
 echo sample $v 32 $&i(vs32) $&i(vl32)
 echo sample $v 33 $&i(vs33) $&i(vl33)
 echo sample $v 34 $&i(vs34) $&i(vl34)
 echo sample $v 35 $&i(vs35) $&i(vl35)
 echo sample $v 36 $&i(vs36) $&i(vl36)
 echo sample $v 37 $&i(vs37) $&i(vl37)
 echo sample $v 38 $&i(vs38) $&i(vl38)
 echo sample $v 39 $&i(vs39) $&i(vl39)
 echo sample $v 40 $&i(vs40) $&i(vl40)
 echo sample $v 41 $&i(vs41) $&i(vl41)
 echo sample $v 42 $&i(vs42) $&i(vl42)
 echo sample $v 43 $&i(vs43) $&i(vl43)
 echo sample $v 44 $&i(vs44) $&i(vl44)
 echo sample $v 45 $&i(vs45) $&i(vl45)
 echo sample $v 46 $&i(vs46) $&i(vl46)
 echo sample $v 47 $&i(vs47) $&i(vl47)
 echo sample $v 48 $&i(vs48) $&i(vl48)
 echo sample $v 49 $&i(vs49) $&i(vl49)
 echo sample $v 50 $&i(vs50) $&i(vl50)
 echo sample $v 51 $&i(vs51) $&i(vl51)
 echo sample $v 52 $&i(vs52) $&i(vl52)
 echo sample $v 53 $&i(vs53) $&i(vl53)
 echo sample $v 54 $&i(vs54) $&i(vl54)
 echo sample $v 55 $&i(vs55) $&i(vl55)
 echo sample $v 56 $&i(vs56) $&i(vl56)
 echo sample $v 57 $&i(vs57) $&i(vl57)
 echo sample $v 58 $&i(vs58) $&i(vl58)
 echo sample $v 59 $&i(vs59) $&i(vl59)
 echo sample $v 60 $&i(vs60) $&i(vl60)
 echo sample $v 61 $&i(vs61) $&i(vl61)
 echo sample $v 62 $&i(vs62) $&i(vl62)
 echo sample $v 63 $&i(vs63) $&i(vl63)
 echo sample $v 64 $&i(vs64) $&i(vl64)
 echo sample $v 65 $&i(vs65) $&i(vl65)
 echo sample $v 66 $&i(vs66) $&i(vl66)
 echo sample $v 67 $&i(vs67) $&i(vl67)
 echo sample $v 68 $&i(vs68) $&i(vl68)
 echo sample $v 69 $&i(vs69) $&i(vl69)
 echo sample $v 70 $&i(vs70) $&i(vl70)
 echo sample $v 71 $&i(vs71) $&i(vl71)
 echo sample $v 72 $&i(vs72) $&i(vl72)
 echo sample $v 73 $&i(vs73) $&i(vl73)
 echo sample $v 74 $&i(vs74) $&i(vl74)
 echo sample $v 75 $&i(vs75) $&i(vl75)
 echo sample $v 76 $&i(vs76) $&i(vl76)
 echo sample $v 77 $&i(vs77) $&i(vl77)
 echo sample $v 78 $&i(vs78) $&i(vl78)
 echo sample $v 79 $&i(vs79) $&i(vl79)
 echo sample $v 80 $&i(vs80) $&i(vl80)
 echo sample $v 81 $&i(vs81) $&i(vl81)
 echo sample $v 82 $&i(vs82) $&i(vl82)
 echo sample $v 83 $&i(vs83) $&i(vl83)
 echo sample $v 84 $&i(vs84) $&i(vl84)
 echo sample $v 85 $&i(vs85) $&i(vl85)
 echo sample $v 86 $&i(vs86) $&i(vl86)
 echo sample $v 87 $&i(vs87) $&i(vl87)
 echo sample $v 88 $&i(vs88) $&i(vl88)
 echo sample $v 89 $&i(vs89) $&i(vl89)
 echo sample $v 90 $&i(vs90) $&i(vl90)
 echo sample $v 91 $&i(vs91) $&i(vl91)
 echo sample $v 92 $&i(vs92) $&i(vl92)
 echo sample $v 93 $&i(vs93) $&i(vl93)
 echo sample $v 94 $&i(vs94) $&i(vl94)
 echo sample $v 95 $&i(vs95) $&i(vl95)
 echo sample $v 96 $&i(vs96) $&i(vl96)
 echo sample $v 97 $&i(vs97) $&i(vl97)
 echo sample $v 98 $&i(vs98) $&i(vl98)
 echo sample $v 99 $&i(vs99) $&i(vl99)
end
.endc
.end
