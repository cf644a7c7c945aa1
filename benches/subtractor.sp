* pleqo subtractor output current against the summing-net currents

vvdd vdd 0 {vdd}
iref vdd vcn 50.6n
xbias vdd 0 vbn vcn vcp idis iped ifold ihold bias
vdis idis 0 0.6
vped iped 0 0.6
vhold ihold 0 0.7

* Row currents sunk from the summing nets, one case for each whole value of vcase: zero weight
* with 0, 2, 4, 6 and 8 rows on the sums, then 8 rows at +100 mV and at -100 mV, then 1 row at
* each. A row's tail is 3.05 nA and its difference current at 100 mV 1.46 nA.
vcase case 0 0
bip sp 0 i = pwl(v(case), 0, 0, 1, 3.05n, 2, 6.1n, 3, 9.15n, 4, 12.2n, 5, 18.04n, 6, 6.36n, 7, 2.255n, 8, 0.795n)
bin sn 0 i = pwl(v(case), 0, 0, 1, 3.05n, 2, 6.1n, 3, 9.15n, 4, 12.2n, 5, 6.36n, 6, 18.04n, 7, 0.795n, 8, 2.255n)
vip sum_p sp 0
vin sum_n sn 0

* subtractor on out, the park node held near the middle of the out range
vchopped chopped 0 0
echop chop 0 chopped 0 {vdd}
vdisable dis 0 0
vpark park 0 0.6
vout out 0 0.6
xdut vdd 0 vcp ifold sum_p sum_n chop dis out park subtractor

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
foreach chopped 0 1
  alter vchopped dc = $chopped
  * cases inner, so that out moves by 0.1 V between points; with out inner, its 0.6 V steps back
  * left ss_wcs on a wrong operating point after the transient fallback of ngspice
  dc vcase 0 8 1 vout 0.3 0.9 0.1
  let case = v(case)
  let out = v(out)
  let ip = i(vip)
  let in = i(vin)
  let iout = i(vout)
  let chop = v(chop)
  let vsum_p = v(sum_p)
  let vsum_n = v(sum_n)
  wrdata subtractor_{$chopped}.txt case out ip in iout chop vsum_p vsum_n
end
.endc

.end
