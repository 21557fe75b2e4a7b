* psrr: supply rejection of the follower at 100 kHz: 1 V of AC on VDDA, input at VDDA/2 through 1 kOhm
* (AC-quiet), out closed to inn, load 20 pF || 20 kOhm to VDDA/2 (AC-quiet).
* Prints psrr_db = -20 log10 |v(out)/v(vdda)|.
.include ../spice/liege_buffer.spice

vdda vdda 0 dc {vdd} ac 1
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

.control
op
ac dec 20 1k 10meg
let a = vdb(out) - vdb(vdda)
meas ac gain_100k find a at=100k
let psrr_db = -gain_100k
print psrr_db
.endc
.end
