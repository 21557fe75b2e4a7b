* loop: loop gain of the follower, broken at inn by voltage injection
.include dut.inc
.param cload=20p vin={vdd/2}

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

* macro
.if (ab == 1)
xdut vdda vddl vss inp inn out run liege_buffer_ab
.else
xdut vdda vddl vss inp inn out run liege_buffer
.endif

* load: {cload} || {rload} to mid-supply
cl out mid {cload}
rl out mid {rload}

* the break: out to inn through a 0 V source that carries the AC
vinj inn out dc 0 ac 1

.control
op
let out_dc_mv = (v(out) - v(ins)) * 1000
print out_dc_mv
print out_dc_mv > loop_dc.txt
ac dec 50 1 1g
let t = -v(out) / v(inn)
let tr = real(t)
let ti = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt tr ti
.endc
.end
