* thd: follower distortion, 1 Vpp at 10 kHz about VDDA/2 - 0.3 V
.include dut.inc
.param cload=20p rload=1k

* supplies and run
vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}

* input through its source resistance
* The sine starts once the macro has started, so the last of the two periods runs clean.
vin ins 0 sin({vdd/2 - 0.3} 0.5 10k 20u)
rin ins inp 1k

* follower
.if (ab == 1)
xdut vdda vddl vss inp out out run liege_buffer_ab
.else
xdut vdda vddl vss inp out out run liege_buffer
.endif

* load: {cload} || {rload} to mid-supply
cl out mid {cload}
rl out mid {rload}

.save v(out)
.control
* 50 ns is 2000 points a period. A 25 ns step, or reltol 1e-6, moves thd_db by under 0.01 dB.
tran 10n 220u 0 50n

* harmonics of the last period
set nfreqs=10
set fourgridsize=4000
fourier 10k v(out)
let h = fourier11[1]
let thd_db = db(thd11 / 100)
let h2_db = db(h[2] / h[1])
let h3_db = db(h[3] / h[1])
let h4_db = db(h[4] / h[1])
let h5_db = db(h[5] / h[1])
print thd_db h2_db h3_db h4_db h5_db

* the spectrum, for the datasheet's bars
* A plot of its own gives wrdata the harmonics' frequencies as its scale.
set transient = $curplot
setplot new
let frequency = {$transient}.fourier11[0]
let magnitude = {$transient}.fourier11[1]
setscale frequency
set wr_singlescale
set wr_vecnames
wrdata thd_harmonics.txt magnitude
.endc
.end
