* pleqo gm_cell transconductance sweep

* row steered to the summing nets
vvdd vdd 0 {vdd}
vpwm pwm 0 {vdd}

* weight about the common mode, sums and dump at vsum
vcm cm 0 0.7
vw w 0 0
ewp wp cm w 0 0.5
ewn wn cm w 0 -0.5
vsum_p sum_p 0 1.0
vsum_n sum_n 0 1.0
vdump dump 0 1.0

* tail bias from the bias cell, its other outputs held near their working levels
iref vdd vcn 50.6n
xbias vdd 0 vbn vcn vcp idis iped ifold ihold bias
vdis idis 0 0.6
vped iped 0 0.6
vfold ifold 0 1.0
vhold ihold 0 0.7

* vc sits on cm itself. A separate source would put any difference to the weight common mode
* straight into G_m (about 2.3 % per mV).
xdut vdd 0 wp wn cm vbn vcn pwm sum_p sum_n dump gm_cell

.control
dc vw -0.15 0.15 0.001

* currents sunk by the row
let w = v(w)
let isum_p = -i(vsum_p)
let isum_n = -i(vsum_n)
set wr_singlescale
set wr_vecnames
wrdata gm_sweep.txt w isum_p isum_n
.endc

.end
