* pleqo gm_cell charge of a pulse after an idle conversion

vvdd vdd 0 {vdd}

* weight +100 mV about the common mode, sums and dump at vsum
vcm cm 0 0.7
vwp wp cm 0.05
vwn wn cm -0.05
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

* a 16 T_u pulse at 800 ns from a settled row, and the same pulse again after 320 T_u idle.
* Every edge and every measuring instant is a corner of the pwl, so the 100 ns step lands on them.
vpwm pwm 0 pwl(0 {vdd} 100n {vdd} 101n 0 800n 0 801n {vdd} 1600n {vdd} 1601n 0 2400n 0
+ 17600n 0 17601n {vdd} 18400n {vdd} 18401n 0 19200n 0)

xdut vdd 0 wp wn cm vbn vcn pwm sum_p sum_n dump gm_cell

* the default solver, because KLU with abstol 1e-15 stalled the transient of the extracted cell
* when only the order of its devices changed
* A relative tolerance of 1e-4, because at the default 1e-3 the operating point that the first pulse
* starts from depends on where Newton's method starts, and the nodesets moved the loss from 0.19 % to 0.27 %.
.options reltol=1e-4

.control
tran 100n 19200n 0 100n

* charge of each window, pulse and 16 T_u after it
let idiff = i(vsum_n) - i(vsum_p)
let charge = integ(idiff)
meas tran q0 find charge at=800n
meas tran q1 find charge at=2400n
meas tran q2 find charge at=17600n
meas tran q3 find charge at=19200n
let first = q1 - q0
let second = q3 - q2
let loss_pct = 100 * abs(1 - second / first)
let first_fc = first * 1e15
print first_fc loss_pct
.endc

.end
