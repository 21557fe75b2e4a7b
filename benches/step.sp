* step: follower 1 V steps, both edges, and a 10 mV step
.include ../spice/liege_buffer.spice
.param cload=20p

* supplies and run
vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}

* input through its source resistance
vin ins 0 pwl(0 0.8 20u 0.8 20.01u 1.8 40u 1.8 40.01u 0.8 60u 0.8 60.01u 0.81 70u 0.81)
rin ins inp 1k

* follower
xdut vdda vddl vss inp out out run liege_buffer

* load
cl out mid {cload}
rl out mid 20k

.save v(out) v(ins)
.control
tran 2n 70u 0 5n
meas tran vlo0 find v(out) at=19.9u
meas tran vhi find v(out) at=39.9u
meas tran vlo find v(out) at=59.9u
let erise = abs(v(out) - vhi)
let efall = abs(v(out) - vlo)
meas tran trise when erise=1m cross=last from=20u to=39.9u
meas tran tfall when efall=1m cross=last from=40u to=59.9u
let settle_us = max(trise - 20.01u, tfall - 40.01u) * 1e6
let v10 = vlo0 + 0.1 * (vhi - vlo0)
let v90 = vlo0 + 0.9 * (vhi - vlo0)
meas tran tr10 when v(out)=v10 rise=1 from=20u
meas tran tr90 when v(out)=v90 rise=1 from=20u
meas tran tf90 when v(out)=v90 fall=1 from=40u
meas tran tf10 when v(out)=v10 fall=1 from=40u
let slew_vus = 0.8 * (vhi - vlo0) / max(tr90 - tr10, tf10 - tf90) / 1e6
meas tran vmax max v(out) from=20u to=40u
meas tran vmin min v(out) from=40u to=60u
let overshoot_mv = max(vmax - vhi, vlo - vmin) * 1000
meas tran vsmall find v(out) at=69.9u
meas tran vsmax max v(out) from=60u to=69.9u
let small_overshoot_pct = (vsmax - vsmall) / (vsmall - vlo) * 100
print settle_us slew_vus overshoot_mv small_overshoot_pct

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(ins) v(out)
.endc
.end
