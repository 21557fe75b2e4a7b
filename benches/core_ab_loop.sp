* core_ab_loop: loop gain of the class-AB core alone in a follower, broken at inn by voltage injection
.include ../spice/bias.spice
.param cload=20p rload=20k

* supplies and input
vdda vdda 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
vin ins 0 {vdd/2}
rin ins inp 1k

* power-down released: pd held at vss, pd_b at vdda
rpd pd vss 1k
rpdb pd_b vdda 1k

xbias vdda vss pd pd_b vbp vbpc vbnc vbn bias
xcore vdda vss inp inn out vbp vbpc vbnc vbn pd pd_b core_ab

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
