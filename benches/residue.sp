* pleqo subtractor in chained conversions against its own steady output

.param tu=50n conversion=42400n cint=634f idis=28.3n iped=28.3n vreset=0.32 vref=0.3
.csparam tu=50n conversion=42400n cint=634f idis=28.3n vreset=0.32 vref=0.3 high={vdd}

vvdd vdd 0 {vdd}
iref vdd vcn 50.6n
xbias vdd 0 vbn vcn vcp idis_bias iped_bias ifold ihold bias
vdis idis_bias 0 0.6
vped iped_bias 0 0.6
vhold ihold 0 0.7

* Five conversions of 848 T_u: -FS, +FS, +FS, zero, -FS. Reset from T_u 0 to 16, integrate to 272
* (pedestal to 144, rows for d = 255 T_u), settle to 592, discharge to T_u 1 of the next conversion,
* so that out is back at vreset before the subtractor returns to it. The chain starts in a discharge,
* so that the first conversion also begins with the subtractor returning to out. chop is high from
* T_u 304 to 592, the second half of the 576 T_u window in which the subtractor drives out.
vrst rst 0 pwl(
+ 0n {vdd} 800n {vdd} 801n 0 42400n 0 42401n {vdd} 43200n {vdd} 43201n 0 84800n 0
+ 84801n {vdd} 85600n {vdd} 85601n 0 127200n 0 127201n {vdd} 128000n {vdd} 128001n 0 169600n 0
+ 169601n {vdd} 170400n {vdd} 170401n 0)
vdisable dis dis_dc pwl(
+ 0n {vdd} 50n {vdd} 51n 0 29600n 0 29601n {vdd} 42450n {vdd} 42451n 0 72000n 0
+ 72001n {vdd} 84850n {vdd} 84851n 0 114400n 0 114401n {vdd} 127250n {vdd} 127251n 0 156800n 0
+ 156801n {vdd} 169650n {vdd} 169651n 0 199200n 0 199201n {vdd})
* dis_dc holds dis low in the steady steps
vdis_dc dis_dc 0 0
* chop_dc lifts chop in the steady steps
vchopped chop chop_dc pwl(
+ 15200n 0 15201n {vdd} 29600n {vdd} 29601n 0 57600n 0 57601n {vdd} 72000n {vdd} 72001n 0
+ 100000n 0 100001n {vdd} 114400n {vdd} 114401n 0 142400n 0 142401n {vdd} 156800n {vdd} 156801n 0
+ 184800n 0 184801n {vdd} 199200n {vdd} 199201n 0)
vchop_dc chop_dc 0 0

* Row currents of eight rows at a 3.05 nA tail and 1.46 nA difference current, 18.04 nA and 6.36 nA,
* sunk from the summing nets; irp_dc and irn_dc hold them in the steady steps.
irp sum_p 0 pwl(
+ 800n 0 801n 6.36n 13550n 6.36n 13551n 0 43200n 0 43201n 18.04n 55950n 18.04n 55951n 0
+ 85600n 0 85601n 18.04n 98350n 18.04n 98351n 0 170400n 0 170401n 6.36n 183150n 6.36n 183151n 0)
irn sum_n 0 pwl(
+ 800n 0 801n 18.04n 13550n 18.04n 13551n 0 43200n 0 43201n 6.36n 55950n 6.36n 55951n 0
+ 85600n 0 85601n 6.36n 98350n 6.36n 98351n 0 170400n 0 170401n 18.04n 183150n 18.04n 183151n 0)
irp_dc sum_p 0 0
irn_dc sum_n 0 0

* Ideal integration capacitor, pedestal and reset switch of 10 kohm. The ideal discharge stops 100 mV
* below vref, as one that the comparator ends after its crossing, so that every conversion leaves out
* at the same level whatever its count; 100 mV keep the stop two 1 us steps past the crossing.
cint out 0 {cint}
iped 0 out pwl(
+ 800n 0 801n {iped} 7200n {iped} 7201n 0 43200n 0 43201n {iped} 49600n {iped} 49601n 0
+ 85600n 0 85601n {iped} 92000n {iped} 92001n 0 128000n 0 128001n {iped} 134400n {iped} 134401n 0
+ 170400n 0 170401n {iped} 176800n {iped} 176801n 0)
bdis out 0 i = {idis} * v(dis) / {vdd} * (1 - exp(-max(v(out) - {vref} + 0.1, 0) / 0.001))
vvreset vreset 0 {vreset}
vvref vref 0 {vref}
breset out vreset i = v(rst) / {vdd} * (v(out) - v(vreset)) / 10k
* holds out in the steady steps only, and gives the capacitance on out in an ac step
rheld out held 1e15
vheld held 0 {vreset} ac 1

* subtractor, its output current through vsub, park held near the middle of the out range
vpark park 0 0.6
vsub sub out 0
xdut vdd 0 vcp ifold sum_p sum_n chop dis sub park subtractor

.options method=gear

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 1u 212000n 0 1u
let out = v(out)
let dis = v(dis)
let rst = v(rst)
let isub = i(vsub)
wrdata residue_tran.txt out dis rst isub

* Steady steps: each conversion's row currents, chop low and high, out held at the conversion's
* mean level over its 576 T_u window, with the T_u each state lasts in that window. At the same level,
* with the rows off and dis high, an ac step at 1 kHz gives the capacitance that the discharge sees
* on out, C_int included.
compose signs values (-1) 1 1 0 (-1)
alter rheld = 1
let low = -high
alter vdis_dc dc = $&low
foreach k 0 1 2 3 4
  let start = $k * conversion + 16 * tu
  let stop = start + 576 * tu
  meas tran level avg v(out) from=$&start to=$&stop
  alter vheld dc = $&level
  alter irp_dc dc = 0
  alter irn_dc dc = 0
  alter vchop_dc dc = 0
  alter vdis_dc dc = 0
  ac lin 1 1k 1k
  let index = $k
  let held = tran1.level
  let capacitance = abs(imag(i(vheld))) / (2 * pi * frequency)
  wrdata residue_capacitance.txt index held capacitance
  setplot tran1
  alter vdis_dc dc = $&low
  let sign = signs[$k]
  let on_0 = 255 * abs(sign)
  if on_0 > 288
    let on_0 = 288
  end
  let on_1 = 255 * abs(sign) - on_0
  foreach rows 1 0
    foreach chopped 0 1
      let periods = $rows * on_$chopped + (1 - $rows) * (288 - on_$chopped)
      if periods > 0
        let ip = $rows * (12.2n + 5.84n * sign)
        let in = $rows * (12.2n - 5.84n * sign)
        alter irp_dc dc = $&ip
        alter irn_dc dc = $&in
        let chop_level = $chopped * high
        alter vchop_dc dc = $&chop_level
        let window = periods
        op
        let index = $k
        let rows = $rows
        let chopped = $chopped
        let window = tran1.window
        let held = v(out)
        let steady = i(vsub)
        wrdata residue_steady.txt index rows chopped window held steady
        set appendwrite
        unset wr_vecnames
        setplot tran1
      end
    end
  end
end
.endc

.end
