* loop: loop gain of the follower, broken at inn; input at VDDA/2; load {cload} || 20 kOhm to VDDA/2.
* The break keeps DC closed (out to inn through 1 GH) and injects AC at inn (through 1 F), so the amplifier
* is not railed by its own offset (DR-3); out must sit at VDDA/2 within 50 mV or no margin is printed.
* A copy of the inn gate load (the four inn-side pair devices) sits on out. Swept to 1 GHz; the sweep is
* written to loop_gain.txt and tools/loop_margin.py prints gain_db, ugf_mhz, pm_deg (worst over every 0 dB
* crossing), gm_db. This deck prints out_dc_mv (also into loop_dc.txt, which the post checks). ngspice pz
* can't serve here (docs/failures.md): tools/pz_fit.py fits poles and zeros to loop_gain.txt (make pz).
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

* the break: DC through the inductor, AC from vinj through the capacitor
lbrk out inn 1g
cbrk inn inj 1
vinj inj 0 dc 0 ac 1

* copy of the inn gate load on out: the four inn-side pair devices, at the pair's own current and Vds
xg1 dcopy out tcopy tcopy sg13_hv_pmos w=25u l=2u
xg2 dcopy out tcopy tcopy sg13_hv_pmos w=25u l=2u
xg3 dcopy out tcopy tcopy sg13_hv_pmos w=25u l=2u
xg4 dcopy out tcopy tcopy sg13_hv_pmos w=25u l=2u
icopy vdda tcopy 15u
ccopy tcopy 0 1
vcopy dcopy 0 0.5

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
