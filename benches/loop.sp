* loop: loop gain of the follower, broken at inn by a series AC source (Middlebrook's voltage injection);
* input at VDDA/2; load {cload} || 20 kOhm to VDDA/2. DC stays closed through the 0 V source, so the
* amplifier is not railed by its own offset (DR-3), and inn's own gate load stays on out, which is what a
* copy of it would stand for. T = -v(out)/v(inn) is exact but for Zout/Zin at the break (out is low
* impedance, inn a gate): at tt against a 1 GH / 1 F break with a gate-load copy on out, ugf agreed within
* 0.3 % and pm within 0.4 deg (docs/failures.md says why that break was left). out must sit at VDDA/2
* within 50 mV or no margin is printed. Swept to 1 GHz; the sweep is written to loop_gain.txt and
* tools/loop_margin.py prints gain_db, ugf_mhz, pm_deg (worst over every 0 dB crossing), gm_db. This deck
* prints out_dc_mv (also into loop_dc.txt, which the post checks). ngspice pz can't serve here
* (docs/failures.md): tools/pz_fit.py fits poles and zeros to loop_gain.txt (make pz).
.include ../spice/liege_buffer.spice
.param cload=20p

vdda vdda 0 {vdd}
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}
vin ins 0 {vdd/2}
rin ins inp 1k

xdut vdda vddl vss inp inn out run liege_buffer

* load: {cload} || 20 kOhm to mid-supply
cl out mid {cload}
rl out mid 20k

* the break: out to inn through a 0 V source that carries the AC
vinj inn out dc 0 ac 1

.control
op
let out_dc_mv = (v(out) - v(mid)) * 1000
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
