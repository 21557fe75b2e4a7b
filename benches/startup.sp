* startup: bias start-up time and reference current, from a VDDA ramp or from power-down
.include ../spice/liege_buffer.spice
.param tramp=0
.param tref={tramp > 0 ? 0.9 * tramp : 30u}
.param tend={tramp > 0 ? tramp + 30u : 60u}

* supplies and run
* tramp > 0 ramps VDDA from 0 V with run high. tramp = 0 ramps VDDA in 1 us with run low and
* releases power-down at 30 us, after the clamps held the bias at zero current.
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

* copy of the unit sink on a copy of vbn, so it loads nothing: Iref
evbn gsen 0 vol='v(xdut.vbn)'
xsen dsen gsen 0 0 sg13_hv_nmos w=20u l=4u
vsen dsen 0 1

* times as node voltages for the control section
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

* start_us from VDDA at 90 % or run at VDDL/2 until Iref stays within 5 % of its end value
let isen = i(vsen)
meas tran ifin avg isen from=$tavg to=$tend
let dev = abs(isen - ifin) / abs(ifin)
meas tran tsettle when dev=0.05 cross=last
let start_us = max(tsettle - $tref, 0) * 1e6
let iref_ua = abs(ifin) * 1e6
print start_us iref_ua
.endc
.end
