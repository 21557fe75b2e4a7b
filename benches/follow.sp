* follow: follower DC error over the input range
.include dut.inc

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

* follower, and its output branch's lower node read through a copy
.if (ab == 1)
xdut vdda vddl vss inp out out run liege_buffer_ab
eyc yc 0 xdut.xcore.yn 0 1
.else
xdut vdda vddl vss inp out out run liege_buffer
eyc yc 0 xdut.xcore.y 0 1
.endif

* load
rl out mid {rload}

.control
dc vx 0 1 0.01
let err = abs(v(out) - v(ins))
meas dc errmax max err
let err_mv = errmax * 1000
let vxa = v(xdut.xcore.xa)
let vcas = v(yc) - v(xdut.xcore.xa)
meas dc sink_vds_min min vxa
meas dc casc_vds_min min vcas
print err_mv sink_vds_min casc_vds_min

* the sweep, for the datasheet's output current curve
set wr_singlescale
set wr_vecnames
wrdata follow_sweep.txt v(ins) v(out) v(mid)
.endc
.end
