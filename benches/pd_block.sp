* pd_block: VDDA current of power_down alone in power-down
.include ../spice/bias.spice
.include ../spice/core.spice
.param vddl_on=1
.include entry.inc

* power_down fed through its own ammeter
vipd vdda vdda_pd 0
xpd vdda_pd vddl vss run pd pd_b vbp vbpc vbnc vbn power_down

* the loads of pd and the bias lines: the bias and a follower at mid-supply
xbias vdda vss pd pd_b vbp vbpc vbnc vbn bias
xcore vdda vss inp inn out vbp vbpc vbnc vbn pd core
vin ins 0 {vdd/2}
rin ins inp 1k
rfb out inn 1

.save i(vipd) v(vdda) v(pd) v(pd_b)
* A 10 ns step limit: with 20 ns ngspice lost the timestep at ff_cold half a microsecond into entry.
.control
tran 5n 100u 0 10n

* power-down is entered at 20 us, and pd is up within 3 us
meas tran ipd avg i(vipd) from=80u to=100u
meas tran pd_v find v(pd) at=99u
meas tran pd_b_v find v(pd_b) at=99u
meas tran vdda_end find v(vdda) at=99u

* idd_na carries 1e6 more unless pd is within 0.1 V of vdda and pd_b within 0.1 V of vss
let parked = (pd_v gt vdda_end - 0.1) * (pd_b_v lt 0.1)
let idd_na = abs(ipd) * 1e9 + 1e6 * (1 - parked)
print pd_v pd_b_v idd_na
.endc
.end
