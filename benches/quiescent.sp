* quiescent: supply current of the running follower
.include dut.inc

* supplies and run
vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}

* input through its source resistance
vin ins 0 {vdd/2}
rin ins inp 1k

* follower
.if (ab == 1)
xdut vdda vddl vss inp out out run liege_buffer_ab
.else
xdut vdda vddl vss inp out out run liege_buffer
.endif

* load
cl out mid 20p
rl out mid {rload}

.save i(vdda) v(out)
.control
tran 10n 30u 0 50n
meas tran iavg avg i(vdda) from=20u to=30u
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
