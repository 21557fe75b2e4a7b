* powerdown: entry excursion, supply current, output leakage and xa in power-down
.include dut.inc
.param vddl_on=1 vin={vdd/2} cload=20p
.include entry.inc

* input
vmid mid 0 {vdd/2}
vin ins 0 {vin}
rin ins inp 1k

* follower, closed through power-down too (inn is a gate)
.if (ab == 1)
xdut vdda vddl vss inp inn out run liege_buffer_ab
.else
xdut vdda vddl vss inp inn out run liege_buffer
.endif
rfb out inn 1

* load through entry, let go from 30 us: bench resistors rise 1e8 times over 1 us
rl out mid r='rload * pow(10, 8 * min(max((time - 30u) / 1u, 0), 1))'
cl out lc {cload}
rlc lc mid r='pow(10, 12 * min(max((time - 30u) / 1u, 0), 1))'

* out forced from 60 us: held at 0, VDDA/2 and VDDA, then 1 ns and 100 ns edges
vforce fo 0 pwl(0 0 70u 0 70.1u {vdd/2} 80u {vdd/2} 80.1u {vdd} 90u {vdd} 90.001u 0 92u 0 92.001u {vdd}
+ 94u {vdd} 94.1u 0 96u 0 96.1u {vdd} 98u {vdd} 98.1u 0)
rforce out fo r='pow(10, 12 - 10 * min(max((time - 60u) / 1u, 0), 1))'

.save i(vdda) i(vforce) v(vdda) v(out) v(xdut.xcore.xa)
.control
tran 5n 100u 0 20n

* entry excursion beyond the span from the running level to the parked level
meas tran v_run find v(out) at=19.9u
meas tran v_park find v(out) at=29.9u
meas tran out_max max v(out) from=20u to=29.9u
meas tran out_min min v(out) from=20u to=29.9u
let entry_glitch_mv = max(max(out_max - max(v_run, v_park), min(v_run, v_park) - out_min), 0) * 1000

* supply current with out floating, 50 to 60 us
meas tran iidle avg i(vdda) from=50u to=60u
let idd_float_na = abs(iidle) * 1e9

* output leakage at 0, VDDA/2 and VDDA
meas tran ilo avg i(vforce) from=66u to=70u
meas tran imid avg i(vforce) from=76u to=80u
meas tran ihi avg i(vforce) from=86u to=90u
let leak_na = max(max(abs(ilo), abs(imid)), abs(ihi)) * 1e9

* xa under the driven edges, within -0.2 V and VDDA + 0.2 V
meas tran xa_min_v min v(xdut.xcore.xa) from=90u to=100u
meas tran xa_max_v max v(xdut.xcore.xa) from=90u to=100u
meas tran vdda_end find v(vdda) at=99u
let xa_bad = (xa_min_v lt -0.2) + (xa_max_v gt vdda_end + 0.2)

* idd_na carries 1e6 more for a leakage above 1 uA or xa out of range, so pd_current fails on either
let idd_na = idd_float_na + 1e6 * (leak_na gt 1000) + 1e6 * (xa_bad gt 0)
print v_run v_park entry_glitch_mv idd_float_na leak_na xa_min_v xa_max_v idd_na
.endc
.end
