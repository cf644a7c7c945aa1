* pleqo reset switch settling, charge injection and leakage on the integration capacitor

vvdd vdd 0 {vdd}
vvreset vreset 0 0.32

* C_int as an ideal capacitor until the cap_cmim array is drawn
cint out 0 634f
xdut vdd 0 rst vreset out reset

* 16 T_u of reset from out = 0.9 V, then the rest of a 592 T_u conversion with rst low;
* enable = 0 holds rst low throughout
.ic v(out)=0.9
vpulse pulse 0 pwl(0 0 100n 0 101n {vdd} 900n {vdd} 901n 0)
venable enable 0 1
brst rst 0 v = v(pulse) * v(enable)

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
* out from 0.9 V through one reset and a conversion
tran 1n 30u 0 10n
let out = v(out)
let vreset = v(vreset)
let rst = v(rst)
wrdata reset_cycle.txt out vreset rst

* the same with rst held low, so that out only leaks
alter venable dc = 0
tran 1n 30u 0 10n
let out = v(out)
let vreset = v(vreset)
let rst = v(rst)
wrdata reset_hold.txt out vreset rst
.endc

.end
