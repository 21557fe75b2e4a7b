* psrr: follower supply rejection at 100 kHz
.include dut.inc

* supplies and run
vdda vdda 0 dc {vdd} ac 1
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

.control
op
ac dec 20 1k 10meg
let a = vdb(out) - vdb(vdda)
meas ac gain_100k find a at=100k
let psrr_db = -gain_100k
print psrr_db
.endc
.end
