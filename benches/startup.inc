* startup: the start-up benches' stimulus, follower and line reading, up to start_us
* tramp > 0 ramps VDDA from 0 V with run high. tramp = 0 ramps VDDA in 1 us with run low and
* releases power-down at 30 us, after the clamps held the bias at zero current.
.param tramp=0
.param tref={tramp > 0 ? 0.9 * tramp : 30u}
.param tend={tramp > 0 ? tramp + 30u : 60u}

* supplies and run
vdda vdda 0 pwl(0 0 {tramp > 0 ? tramp : 1u} {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 pwl(0 {tramp > 0 ? vddl : 0} 30u {tramp > 0 ? vddl : 0} 30.001u {vddl})
rrun runs run 1k

* times as node voltages for the control section
vptend ptend 0 {tend}
vptavg ptavg 0 {tend - 2u}
vptref ptref 0 {tref}

* input and load
vmid mid 0 {vdd/2}
vin ins 0 {vdd/2}
rin ins inp 1k

.if (ab == 1)
xdut vdda vddl vss inp out out run liege_buffer_ab
.else
xdut vdda vddl vss inp out out run liege_buffer
.endif
cl out mid 20p
rl out mid {rload}

* every bias line read by a copy of its unit device
xsen vdda vss mid xdut.vbp xdut.vbpc xdut.vbnc xdut.vbn lines

.save v(vdda) v(run) i(v.xsen.vip) i(v.xsen.vipc) i(v.xsen.vinc) i(v.xsen.vin) v(ptend) v(ptavg) v(ptref)
.control
op
let tend_v = v(ptend)
let tavg_v = v(ptavg)
let tref_v = v(ptref)
set tend = "$&tend_v"
set tavg = "$&tavg_v"
set tref = "$&tref_v"
tran 5n $tend 0 20n

* each line from VDDA at 90 % or run at VDDL/2 until its current stays within 5 % of its end value
let ip = i(v.xsen.vip)
let ipc = i(v.xsen.vipc)
let inc = i(v.xsen.vinc)
let in = i(v.xsen.vin)
meas tran ip_fin avg ip from=$tavg to=$tend
meas tran ipc_fin avg ipc from=$tavg to=$tend
meas tran inc_fin avg inc from=$tavg to=$tend
meas tran in_fin avg in from=$tavg to=$tend
let ip_dev = abs(ip - ip_fin) / abs(ip_fin)
let ipc_dev = abs(ipc - ipc_fin) / abs(ipc_fin)
let inc_dev = abs(inc - inc_fin) / abs(inc_fin)
let in_dev = abs(in - in_fin) / abs(in_fin)
meas tran t_vbp when ip_dev=0.05 cross=last
meas tran t_vbpc when ipc_dev=0.05 cross=last
meas tran t_vbnc when inc_dev=0.05 cross=last
meas tran t_vbn when in_dev=0.05 cross=last
let vbp_us = max(t_vbp - $tref, 0) * 1e6
let vbpc_us = max(t_vbpc - $tref, 0) * 1e6
let vbnc_us = max(t_vbnc - $tref, 0) * 1e6
let vbn_us = max(t_vbn - $tref, 0) * 1e6
let start_us = max(max(vbp_us, vbpc_us), max(vbnc_us, vbn_us))
.endc
