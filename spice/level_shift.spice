* level_shift: cross-coupled level shifter, 1.2 V logic to VDDA
.subckt level_shift vdda vddl vss in in_b out out_b

* latch, long weak PMOS in two-high stacks
xpa1 pa   out_b vdda vdda sg13_hv_pmos w=0.5u l=4u   ; pull-up of out, ~6 uA at tt: the 1.08 V pull-down wins
xpa2 out  out_b pa   vdda sg13_hv_pmos w=0.5u l=4u   ; second off device while out is low
xpb1 pb   out   vdda vdda sg13_hv_pmos w=0.5u l=4u   ; pull-up of out_b, twin of xpa1
xpb2 out_b out  pb   vdda sg13_hv_pmos w=0.5u l=4u   ; twin of xpa2

* pull-downs from the 1.2 V logic, two-high stacks
xna1 out  in_b na   vss  sg13_hv_nmos w=2u l=0.5u    ; pulls out down when in_b = 1; 29 uA at ss -40 C 1.08 V, 3.4x the pull-ups
xna2 na   in_b vss  vss  sg13_hv_nmos w=2u l=0.5u    ; stacked: two off devices when in_b = 0
xnb1 out_b in  nb   vss  sg13_hv_nmos w=2u l=0.5u    ; pulls out_b down when in = 1, twin of xna1
xnb2 nb   in   vss  vss  sg13_hv_nmos w=2u l=0.5u    ; stacked twin of xna2

* rest-state keeper
* Without VDDL both pull-downs are off and only leakage holds the low side, so an always-on
* pull-up on out makes out = vdda the one state left. Its current flows only while out is low.
* Longer stacks of weak devices left nodes that hung on leakage during a VDDA ramp, and the
* transient stopped on "timestep too small".
xkp1 k1   vss  vdda vdda sg13_hv_pmos w=0.3u l=10u   ; two-high: 1.5 uA at tt, 0.55 to 2.5 uA, over 30 times under the pull-down
xkp2 out  vss  k1   vdda sg13_hv_pmos w=0.3u l=10u

* out_b follows out low, so the rest state is driven on both sides
* Gated by out, it is off while running and fights no pull-up in DC.
xkn  out_b out  vss  vss  sg13_hv_nmos w=0.5u l=2u   ; on once out is high

* ramp aid
* While VDDA is under ~1.5 V the devices have no gain: couple out up with vdda and hold out_b at
* vss. MINUS, the bottom plate with more parasitic, on the rail.
xcu  out  vdda cap_cmim w=6u l=6u                    ; 54 fF: halves the out_b excursion of a 1 us ramp
xcd  out_b vss cap_cmim w=6u l=6u                    ; 54 fF: twin, keeps out_b at vss; slows each edge ~25 ns
.ends level_shift
