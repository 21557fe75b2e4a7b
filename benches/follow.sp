* follow: follower DC error over the input range
.include ../spice/liege_buffer.spice

* supplies and run
vdda vdda 0 {vdd}
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}
vx x 0 0

* input through its source resistance
ein ins 0 vol='0.3 + (vdd - 1.6) * v(x)'
rin ins inp 1k

* follower
xdut vdda vddl vss inp out out run liege_buffer

* load
rl out mid 20k

.control
dc vx 0 1 0.01
let err = abs(v(out) - v(ins))
meas dc errmax max err
let err_mv = errmax * 1000
let vxa = v(xdut.xcore.xa)
let vcas = v(xdut.xcore.y) - v(xdut.xcore.xa)
meas dc sink_vds_min min vxa
meas dc casc_vds_min min vcas
print err_mv sink_vds_min casc_vds_min
.endc
.end
