* iref: reference current of the bias, the drain current of the multiplier's NMOS diode (xmn3, which carries
* the current of the K devices and of rppd), 8 us after power-down is released at a steady VDDA; the follower
* runs at VDDA/2 with its load, so the bias lines carry their real gates. One mismatch sample a run.
* Prints iref_ua.
.include ../spice/liege_buffer.spice

vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 pwl(0 0 5u 0 5.001u {vddl})
rrun runs run 1k
vmid mid 0 {vdd/2}
vin ins 0 {vdd/2}
rin ins inp 1k

xdut vdda vddl vss inp out out run liege_buffer
cl out mid 20p
rl out mid 20k

* the probe names the schematic's device, so a netlist without xmn3 voids the run
.save @n.xdut.xbias.xmn3.nsg13_hv_nmos[ids] v(run)
.control
tran 10n 15u 0 20n
meas tran iavg avg @n.xdut.xbias.xmn3.nsg13_hv_nmos[ids] from=13u to=15u
let iref_ua = abs(iavg) * 1e6
print iref_ua
.endc
.end
