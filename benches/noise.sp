* noise: input-referred noise density at 10 kHz
.include dut.inc

* supplies and run
vdda vdda 0 {vdd}
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}

* input through its source resistance
vin ins 0 dc {vdd/2} ac 1
rin ins inp 50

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
noise v(out) vin lin 1 10k 10k
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv
.endc
.end
