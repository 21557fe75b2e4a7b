* offset: follower input offset, one mismatch sample a run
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
* The class-A macro comes first: ngspice draws mismatch for the instance on the branch not taken too,
* so a class-AB line ahead of it would give every class-A sample other draws.
.if (ab == 0)
xdut vdda vddl vss inp out out run liege_buffer
.else
xdut vdda vddl vss inp out out run liege_buffer_ab
.endif

* load
cl out mid 20p
rl out mid {rload}

.save v(out) v(inp)
.control
* max step 20 ns: with 50 ns one ff_cold mismatch sample stopped on 'timestep too small' as the pd drivers
* switched during the VDDA ramp
tran 10n 30u 0 20n
meas tran vout avg v(out) from=25u to=30u
meas tran vinp avg v(inp) from=25u to=30u
let vos_mv = (vout - vinp) * 1000
print vos_mv
.endc
.end
