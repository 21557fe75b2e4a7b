* quiescent: analog supply current of the running follower, input and output at VDDA/2,
* load 20 pF || 20 kOhm to VDDA/2 (no load current at mid-supply). Transient average over 10 us after
* the supply has stood 20 us, so the state is set by the inputs and not by an operating-point guess.
* Prints idd_ua.
.include ../spice/liege_buffer.spice

vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}
vin ins 0 {vdd/2}
rin ins inp 1k

xdut vdda vddl vss inp out out run liege_buffer
cl out mid 20p
rl out mid 20k

.save i(vdda) v(out)
.control
tran 10n 30u 0 50n
meas tran iavg avg i(vdda) from=20u to=30u
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
