* pleqo one 15 um gate against three 5 um gates in series, nmos 2.8 um, tt
* run with the kit's .spiceinit beside it: ngspice -b long_gate.sp
.lib cornerMOSlv.lib mos_tt

vg g 0 0.1
vd d 0 0.3
vs d series 0
xa series g a 0 sg13_lv_nmos w=2.8u l=5u
xb a g b 0 sg13_lv_nmos w=2.8u l=5u
xc b g 0 0 sg13_lv_nmos w=2.8u l=5u
vl d single 0
xl single g 0 0 sg13_lv_nmos w=2.8u l=15u

.control
foreach v 0.1 0.15 0.2
 alter vg dc = $v
 foreach d 0.2 0.3
  alter vd dc = $d
  op
  echo vg $v vd $d series $&i(vs) single $&i(vl)
 end
end
.endc
.end
