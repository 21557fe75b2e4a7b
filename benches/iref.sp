* iref: reference current of the bias, one mismatch sample a run
.include ../spice/liege_buffer.spice
.include lines.inc

* supplies, run released at 5 us
vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 pwl(0 0 5u 0 5.001u {vddl})
rrun runs run 1k
vmid mid 0 {vdd/2}

* input through its source resistance
vin ins 0 {vdd/2}
rin ins inp 1k

* follower, so the bias lines carry their real gates
xdut vdda vddl vss inp out out run liege_buffer

* load
cl out mid 20p
rl out mid 20k

* Iref read on vbn by a copy of the unit sink, so the bias may be drawn
* The copy draws its own mismatch sample, which adds to the spread it reports.
xsen vdda vss mid xdut.vbp xdut.vbpc xdut.vbnc xdut.vbn lines

.save i(v.xsen.vin) v(run)
.control
tran 10n 15u 0 20n
meas tran iavg avg i(v.xsen.vin) from=13u to=15u
let iref_ua = abs(iavg) * 1e6
print iref_ua
.endc
.end
