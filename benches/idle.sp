gm_cell charge of a pulse after an idle conversion
* weight +100 mV around vcm = 0.7 V, summing nets and dump at vsum = 1.0 V (pleqo.sizing)
* the same 16 T_u pulse is given once from the settled row and once after 320 T_u idle
vdd vdd 0 {vdd}
vss vss 0 0
vsp sum_p 0 1.0
vsn sum_n 0 1.0
vdump dump 0 1.0
vwp wp 0 0.75
vwn wn 0 0.65
* ideal vbn trimmed so that each tail carries tail_current with the row steered to the summing nets
vbias vbn 0 0.05
vpwm pwm 0 pwl(0 {vdd} 10n {vdd} 11n 0 800n 0 801n {vdd} 1600n {vdd} 1601n 0 18400n 0 18401n {vdd} 19200n {vdd} 19201n 0)
x1 vdd vss wp wn vbn pwm sum_p sum_n dump gm_cell
.control
set vbias_now = 0.05
repeat 8
  alter vbias dc = $vbias_now
  op
  let tail = (-i(vsp) - i(vsn)) / 2
  let next = $vbias_now + 0.0316 * ln(2.33e-9 / tail)
  set vbias_now = "$&next"
end
alter vbias dc = $vbias_now

tran 10n 19500n
let idiff = i(vsn) - i(vsp)
let charge = integ(idiff)
meas tran q0 find charge at=790n
meas tran q1 find charge at=1850n
meas tran q2 find charge at=18390n
meas tran q3 find charge at=19450n
let first = q1 - q0
let second = q3 - q2
let loss_pct = 100 * abs(1 - second / first)
let first_fc = first * 1e15
print first_fc loss_pct
.endc
.end
