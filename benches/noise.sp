* noise: input-referred noise density of the follower at 10 kHz, from .noise at the operating point;
* input at VDDA/2 through 50 Ohm (0.9 nV/rtHz of its own, which is included), out closed to inn,
* load 20 pF || 20 kOhm to VDDA/2. Prints en_nv in nV/rtHz.
.include ../spice/liege_buffer.spice

vdda vdda 0 {vdd}
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 {vddl}
rrun runs run 1k
vmid mid 0 {vdd/2}
vin ins 0 dc {vdd/2} ac 1
rin ins inp 50

xdut vdda vddl vss inp out out run liege_buffer
cl out mid 20p
rl out mid 20k

.control
op
noise v(out) vin lin 1 10k 10k
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv
.endc
.end
