* pleqo dump holder against the summing nets, zero to eight rows on the sums

vvdd vdd 0 {vdd}
iref vdd vcn 50.6n
xbias vdd 0 vbn vcn vcp idis iped ifold ihold bias
vdis idis 0 0.6
vped iped 0 0.6

* summing nets held by the subtractor, its output on out at the middle of the out range
vchop chop 0 0
vdisable dis 0 0
vout out 0 0.6
vpark park 0 0.6
xsub vdd 0 vcp ifold sum_p sum_n chop dis out park subtractor

xhold vdd vcp ihold dump dump_holder
vdi dump rows_dump 0

* k rows on the summing nets, the others on the dump, weights at the common mode. Each whole k is an
* operating point of its own, started from the nodesets, because a sweep through a row's half-switched
* steering sent ngspice through gmin and source stepping and at ss_wcs and sf_wcs to its transient fallback.
vk k 0 0
vcm cm 0 0.7
bpwm0 pwm0 0 v = {vdd} * min(max(v(k) - 0, 0), 1)
bpwm1 pwm1 0 v = {vdd} * min(max(v(k) - 1, 0), 1)
bpwm2 pwm2 0 v = {vdd} * min(max(v(k) - 2, 0), 1)
bpwm3 pwm3 0 v = {vdd} * min(max(v(k) - 3, 0), 1)
bpwm4 pwm4 0 v = {vdd} * min(max(v(k) - 4, 0), 1)
bpwm5 pwm5 0 v = {vdd} * min(max(v(k) - 5, 0), 1)
bpwm6 pwm6 0 v = {vdd} * min(max(v(k) - 6, 0), 1)
bpwm7 pwm7 0 v = {vdd} * min(max(v(k) - 7, 0), 1)
xrow0 vdd 0 cm cm cm vbn vcn pwm0 sum_p sum_n rows_dump gm_cell
xrow1 vdd 0 cm cm cm vbn vcn pwm1 sum_p sum_n rows_dump gm_cell
xrow2 vdd 0 cm cm cm vbn vcn pwm2 sum_p sum_n rows_dump gm_cell
xrow3 vdd 0 cm cm cm vbn vcn pwm3 sum_p sum_n rows_dump gm_cell
xrow4 vdd 0 cm cm cm vbn vcn pwm4 sum_p sum_n rows_dump gm_cell
xrow5 vdd 0 cm cm cm vbn vcn pwm5 sum_p sum_n rows_dump gm_cell
xrow6 vdd 0 cm cm cm vbn vcn pwm6 sum_p sum_n rows_dump gm_cell
xrow7 vdd 0 cm cm cm vbn vcn pwm7 sum_p sum_n rows_dump gm_cell

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
foreach rows 0 1 2 3 4 5 6 7 8
  dc vk $rows $rows 1
  let k = v(k)
  let idump = i(vdi)
  let dump = v(dump)
  let sum_p = v(sum_p)
  let sum_n = v(sum_n)
  let vcp = v(vcp)
  let hold = v(ihold)
  wrdata dump_levels.txt k idump dump sum_p sum_n vcp hold
  set appendwrite
  unset wr_vecnames
end
.endc

.end
