* startup: start-up of the bias, from a VDDA ramp from 0 V over {tramp} (1 us, 100 us) with run high, or
* (tramp = 0) from power-down released at a steady VDDA: VDDA rises in 1 us with run low, and run rises at
* 30 us through 1 kOhm with a 1 ns edge, after the clamps held the bias loop at zero current (DR-7).
* The follower runs at VDDA/2 with its load. The reference current is read as the current of a bench copy of the unit sink (w=20u l=4u, gate
* at vbn, 1 V on its drain), which the contract sets at Iref.
* Prints start_us (from VDDA passing 90 %, or run passing VDDL/2, until that current stays within 5 % of
* its value at the end) and iref_ua (that end value).
.include ../spice/liege_buffer.spice
.param tramp=0
.param tref={tramp > 0 ? 0.9 * tramp : 30u}
.param tend={tramp > 0 ? tramp + 30u : 60u}

vdda vdda 0 pwl(0 0 {tramp > 0 ? tramp : 1u} {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 pwl(0 {tramp > 0 ? vddl : 0} 30u {tramp > 0 ? vddl : 0} 30.001u {vddl})
rrun runs run 1k
vmid mid 0 {vdd/2}
vin ins 0 {vdd/2}
rin ins inp 1k

xdut vdda vddl vss inp out out run liege_buffer
cl out mid 20p
rl out mid 20k

* the bench's copy of the unit sink, driven by a copy of vbn so that it loads nothing
evbn gsen 0 vol='v(xdut.vbn)'
xsen dsen gsen 0 0 sg13_hv_nmos w=20u l=4u
vsen dsen 0 1

* the times, as node voltages, for the control section
vptend ptend 0 {tend}
vptavg ptavg 0 {tend - 2u}
vptref ptref 0 {tref}

.save v(vdda) v(run) i(vsen) v(xdut.vbn) v(ptend) v(ptavg) v(ptref)
.control
op
let tend_v = v(ptend)
let tavg_v = v(ptavg)
let tref_v = v(ptref)
set tend = "$&tend_v"
set tavg = "$&tavg_v"
set tref = "$&tref_v"
tran 5n $tend 0 20n
let isen = i(vsen)
meas tran ifin avg isen from=$tavg to=$tend
let dev = abs(isen - ifin) / abs(ifin)
meas tran tsettle when dev=0.05 cross=last
let start_us = max(tsettle - $tref, 0) * 1e6
let iref_ua = abs(ifin) * 1e6
print start_us iref_ua
.endc
.end
