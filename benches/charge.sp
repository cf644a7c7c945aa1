* pleqo gm_cell charge per code

vvdd vdd 0 {vdd}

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

* The operating points take the dc level (row on the sums). The transient runs a warm-up conversion
* at code 255, then codes 1, 2, 4, 16, 64 and 255, each 592 T_u long. Every edge and both ends of
* each 320 T_u window (integrate and settle) are corners of the pwl, so that time points land on them.
vpwm pwm 0 dc {vdd} pwl(
+ 0n 0 800n 0 801n {vdd} 13550n {vdd} 13551n 0 16800n 0
+ 29600n 0 30400n 0 30401n {vdd} 30450n {vdd} 30451n 0 46400n 0
+ 59200n 0 60000n 0 60001n {vdd} 60100n {vdd} 60101n 0 76000n 0
+ 88800n 0 89600n 0 89601n {vdd} 89800n {vdd} 89801n 0 105600n 0
+ 118400n 0 119200n 0 119201n {vdd} 120000n {vdd} 120001n 0 135200n 0
+ 148000n 0 148800n 0 148801n {vdd} 152000n {vdd} 152001n 0 164800n 0
+ 177600n 0 178400n 0 178401n {vdd} 191150n {vdd} 191151n 0 194400n 0
+ 207200n 0)

xdut vdd 0 wp wn cm vbn vcn pwm sum_p sum_n dump gm_cell

* The default solver, because KLU with abstol 1e-15 stalled the transient of the extracted cell.
* Gear, because the trapezoidal rule rings on the extracted RC nets. The default charge tolerance and a
* 2 us step keep every window's charge within 0.05 count of gear, chgtol = 1e-18 and a 100 ns step,
* which make charge-settings checks.
.options method=gear

.control
* steps after an edge can be below 1 fs, so the files keep 15 digits
set wr_singlescale
set wr_vecnames
set numdgt=15

* steady currents sunk by the row at -100, 0 and +100 mV
dc vw -0.1 0.1 0.1
let w = v(w)
let isum_p = -i(vsum_p)
let isum_n = -i(vsum_n)
wrdata charge_steady.txt w isum_p isum_n

* charge sunk from each net since the start, one file for each weight in mV
foreach weight_mv 100 0 -100
  let weight = $weight_mv / 1000
  alter vw dc = $&weight
  tran 2u 207200n 0 2u
  let w = v(w)
  let pwm = v(pwm)
  let q_p = integ(-i(vsum_p))
  let q_n = integ(-i(vsum_n))
  let q_dump = integ(-i(vdump))
  wrdata charge_{$weight_mv}.txt w pwm q_p q_n q_dump
end
.endc

.end
