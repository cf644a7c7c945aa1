* pleqo column proxy, the subtractor in two chained conversions of a mixed vector

.param cint=634f idis=28.3n iped=28.3n vreset=0.32 vref=0.3

vvdd vdd 0 {vdd}
iref vdd vcn 50.6n
xbias vdd 0 vbn vcn vcp idis_bias iped_bias ifold ihold bias
vdis idis_bias 0 0.6
vped iped_bias 0 0.6

* weights about vc, w = (100, -50, 80, -100, 30, 100, -70, 20) mV
vvc vc 0 0.7
vwp0 wp0 vc 50m
vwn0 wn0 vc -50m
vwp1 wp1 vc -25m
vwn1 wn1 vc 25m
vwp2 wp2 vc 40m
vwn2 wn2 vc -40m
vwp3 wp3 vc -50m
vwn3 wn3 vc 50m
vwp4 wp4 vc 15m
vwn4 wn4 vc -15m
vwp5 wp5 vc 50m
vwn5 wn5 vc -50m
vwp6 wp6 vc -35m
vwn6 wn6 vc 35m
vwp7 wp7 vc 10m
vwn7 wn7 vc -10m

* codes d = (255, 128, 200, 64, 32, 180, 100, 16) T_u from the start of integration
vpwm0 pwm0 0 pwl(800n 0 801n {vdd} 13550n {vdd} 13551n 0 43200n 0 43201n {vdd} 55950n {vdd} 55951n 0)
vpwm1 pwm1 0 pwl(800n 0 801n {vdd} 7200n {vdd} 7201n 0 43200n 0 43201n {vdd} 49600n {vdd} 49601n 0)
vpwm2 pwm2 0 pwl(800n 0 801n {vdd} 10800n {vdd} 10801n 0 43200n 0 43201n {vdd} 53200n {vdd} 53201n 0)
vpwm3 pwm3 0 pwl(800n 0 801n {vdd} 4000n {vdd} 4001n 0 43200n 0 43201n {vdd} 46400n {vdd} 46401n 0)
vpwm4 pwm4 0 pwl(800n 0 801n {vdd} 2400n {vdd} 2401n 0 43200n 0 43201n {vdd} 44800n {vdd} 44801n 0)
vpwm5 pwm5 0 pwl(800n 0 801n {vdd} 9800n {vdd} 9801n 0 43200n 0 43201n {vdd} 52200n {vdd} 52201n 0)
vpwm6 pwm6 0 pwl(800n 0 801n {vdd} 5800n {vdd} 5801n 0 43200n 0 43201n {vdd} 48200n {vdd} 48201n 0)
vpwm7 pwm7 0 pwl(800n 0 801n {vdd} 1600n {vdd} 1601n 0 43200n 0 43201n {vdd} 44000n {vdd} 44001n 0)

* rows and dump holder
xrow0 vdd 0 wp0 wn0 vc vbn vcn pwm0 sum_p sum_n dump gm_cell
xrow1 vdd 0 wp1 wn1 vc vbn vcn pwm1 sum_p sum_n dump gm_cell
xrow2 vdd 0 wp2 wn2 vc vbn vcn pwm2 sum_p sum_n dump gm_cell
xrow3 vdd 0 wp3 wn3 vc vbn vcn pwm3 sum_p sum_n dump gm_cell
xrow4 vdd 0 wp4 wn4 vc vbn vcn pwm4 sum_p sum_n dump gm_cell
xrow5 vdd 0 wp5 wn5 vc vbn vcn pwm5 sum_p sum_n dump gm_cell
xrow6 vdd 0 wp6 wn6 vc vbn vcn pwm6 sum_p sum_n dump gm_cell
xrow7 vdd 0 wp7 wn7 vc vbn vcn pwm7 sum_p sum_n dump gm_cell
xhold vdd vcp ihold dump dump_holder

* Two conversions of 848 T_u on the edges of benches/residue.sp. The chain starts in a discharge, so that
* the first conversion also begins with the subtractor returning to out.
vrst rst 0 pwl(0n {vdd} 800n {vdd} 801n 0 42400n 0 42401n {vdd} 43200n {vdd} 43201n 0)
vdisable dis 0 pwl(0n {vdd} 50n {vdd} 51n 0 29600n 0 29601n {vdd} 42450n {vdd} 42451n 0 72000n 0 72001n {vdd})
vchop chop 0 pwl(15200n 0 15201n {vdd} 29600n {vdd} 29601n 0 57600n 0 57601n {vdd} 72000n {vdd} 72001n 0)

* integration capacitor, pedestal and discharge
cint out 0 {cint}
iped 0 out pwl(800n 0 801n {iped} 7200n {iped} 7201n 0 43200n 0 43201n {iped} 49600n {iped} 49601n 0)
bdis out 0 i = {idis} * v(dis) / {vdd} * (1 - exp(-max(v(out) - {vref} + 0.1, 0) / 0.001))

* reset switch
vvreset vreset 0 {vreset}
xreset vdd 0 rst vreset out reset

* subtractor, park held near the middle of the out range
vpark park 0 0.6
xdut vdd 0 vcp ifold sum_p sum_n chop dis out park subtractor

.options method=gear

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1u 84800n 0 1u
let out = v(out)
let dis = v(dis)
let rst = v(rst)
wrdata proxy_tran.txt out dis rst
.endc

.end
