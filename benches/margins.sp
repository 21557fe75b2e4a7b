* margins: saturation margin vds - vdsat of the core's current sources, cascodes and driver in the follower
.include ../spice/liege_buffer.spice
.param vin={vdd/2}

* supplies and run
vdda vdda 0 {vdd}
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}

* input through its source resistance
vin ins 0 {vin}
rin ins inp 1k

* follower
xdut vdda vddl vss inp out out run liege_buffer

* load
rl out mid 20k

* PSP prints vdss (its Vdsat) and vsat = vds - vdss, both with the polarity taken out, so a PMOS margin
* is positive in saturation as an NMOS one is.
.control
op
let out_err_mv = (v(out) - v(ins)) * 1000
let xm3_mv = @n.xdut.xcore.xfc.xm3.nsg13_hv_nmos[vsat] * 1000
let xm4_mv = @n.xdut.xcore.xfc.xm4.nsg13_hv_nmos[vsat] * 1000
let xm5_mv = @n.xdut.xcore.xfc.xm5.nsg13_hv_nmos[vsat] * 1000
let xm6_mv = @n.xdut.xcore.xfc.xm6.nsg13_hv_nmos[vsat] * 1000
let xm7_mv = @n.xdut.xcore.xfc.xm7.nsg13_hv_pmos[vsat] * 1000
let xm8_mv = @n.xdut.xcore.xfc.xm8.nsg13_hv_pmos[vsat] * 1000
let xm9_mv = @n.xdut.xcore.xfc.xm9.nsg13_hv_pmos[vsat] * 1000
let xm10_mv = @n.xdut.xcore.xfc.xm10.nsg13_hv_pmos[vsat] * 1000
let xm11_mv = @n.xdut.xcore.xcs.xm11.nsg13_hv_nmos[vsat] * 1000
let xm12_mv = @n.xdut.xcore.xcs.xm12.nsg13_hv_pmos[vsat] * 1000
print out_err_mv xm3_mv xm4_mv xm5_mv xm6_mv xm7_mv xm8_mv xm9_mv xm10_mv xm11_mv xm12_mv
.endc
.end
