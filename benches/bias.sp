* pleqo bias cell driving eight gm_cells at zero weight

vvdd vdd 0 {vdd}
iref vdd vcn 50.6n
xbias vdd 0 vbn vcn vcp idis iped ifold ihold bias

* discharge and pedestal outputs swept over the out range, fold output near the summing nets,
* hold output near the dump holder's level
vout out 0 0.3
vdis out idis 0
vped out iped 0
vfold ifold 0 1.0
vhold ihold 0 0.7

* eight rows steered to their own summing sources, weights at the common mode
vcm cm 0 0.7
vpwm pwm 0 {vdd}
vdump dump 0 1.0
vp0 p0 0 1.0
vn0 n0 0 1.0
vp1 p1 0 1.0
vn1 n1 0 1.0
vp2 p2 0 1.0
vn2 n2 0 1.0
vp3 p3 0 1.0
vn3 n3 0 1.0
vp4 p4 0 1.0
vn4 n4 0 1.0
vp5 p5 0 1.0
vn5 n5 0 1.0
vp6 p6 0 1.0
vn6 n6 0 1.0
vp7 p7 0 1.0
vn7 n7 0 1.0
xrow0 vdd 0 cm cm cm vbn vcn pwm p0 n0 dump gm_cell
xrow1 vdd 0 cm cm cm vbn vcn pwm p1 n1 dump gm_cell
xrow2 vdd 0 cm cm cm vbn vcn pwm p2 n2 dump gm_cell
xrow3 vdd 0 cm cm cm vbn vcn pwm p3 n3 dump gm_cell
xrow4 vdd 0 cm cm cm vbn vcn pwm p4 n4 dump gm_cell
xrow5 vdd 0 cm cm cm vbn vcn pwm p5 n5 dump gm_cell
xrow6 vdd 0 cm cm cm vbn vcn pwm p6 n6 dump gm_cell
xrow7 vdd 0 cm cm cm vbn vcn pwm p7 n7 dump gm_cell

* 10 fA in place of signoff's 1 fA, because at 1 fA one mismatch sample at out = 0.9 V went through failed
* gmin stepping; every current moved by less than 0.004 % of its set value
.options abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
* each out level is an operating point of its own from the nodesets, because the 0.6 V step of a sweep
* sent some mismatch samples through gmin and source stepping
foreach level 0.3 0.9
  dc vout $level $level 1
  let out = v(out)
  let tail0 = -i(vp0) - i(vn0)
  let tail1 = -i(vp1) - i(vn1)
  let tail2 = -i(vp2) - i(vn2)
  let tail3 = -i(vp3) - i(vn3)
  let tail4 = -i(vp4) - i(vn4)
  let tail5 = -i(vp5) - i(vn5)
  let tail6 = -i(vp6) - i(vn6)
  let tail7 = -i(vp7) - i(vn7)
  let discharge = i(vdis)
  let pedestal = i(vped)
  let fold = -i(vfold)
  let hold = -i(vhold)
  let vbn = v(vbn)
  let vcn = v(vcn)
  let vcp = v(vcp)
  wrdata bias_currents.txt out tail0 tail1 tail2 tail3 tail4 tail5 tail6 tail7 discharge pedestal fold hold vbn vcn vcp
  set appendwrite
  unset wr_vecnames
end
.endc

.end
