* level_shift: static cross-coupled level shifter, 1.2 V logic (in, in_b) to VDDA (out, out_b).
* out = vdda when in = 1 (in_b = 0). Rest state without VDDL (in = in_b = 0): out = vdda,
* out_b = 0, set by two weak always-on keepers (DR-5); in power_down that state is pd = 1.
* DR-6: flips with >= 2x current margin at ss and sf, -40 C, VDDA 3.6 V, VDDL 1.08 V: long weak
* latch PMOS against stacked HV NMOS pull-downs. DR-11: every VDDA-VSS path holds two off
* devices in either state (two-high PMOS stacks, two-high NMOS stacks).
* vddl is carried for the interface only: the pull-downs take their gate drive from in, in_b.
.subckt level_shift vdda vddl vss in in_b out out_b
*** latch: two-high stacks of long weak PMOS, ~6 uA at |Vgs| = 3.3 V (tt)
xpa1 pa   out_b vdda vdda sg13_hv_pmos w=0.5u l=4u   ; weak pull-up of out, long so the 1.08 V pull-down wins
xpa2 out  out_b pa   vdda sg13_hv_pmos w=0.5u l=4u   ; stacked twin: second off device when out_b = vdda
xpb1 pb   out   vdda vdda sg13_hv_pmos w=0.5u l=4u   ; weak pull-up of out_b, twin of xpa1
xpb2 out_b out  pb   vdda sg13_hv_pmos w=0.5u l=4u   ; stacked twin of xpa2
*** pull-downs: two-high HV NMOS stacks driven from the 1.2 V logic
xna1 out  in_b na   vss  sg13_hv_nmos w=2u l=0.5u    ; pulls out down when in_b = 1; 29 uA at ss -40 C 1.08 V, 3.4x the pull-ups
xna2 na   in_b vss  vss  sg13_hv_nmos w=2u l=0.5u    ; stacked: two off devices when in_b = 0
xnb1 out_b in  nb   vss  sg13_hv_nmos w=2u l=0.5u    ; pulls out_b down when in = 1, twin of xna1
xnb2 nb   in   vss  vss  sg13_hv_nmos w=2u l=0.5u    ; stacked twin of xna2
*** keepers: always on, weak; no current in the rest state, ~0.5 uA each while running (1.1 uA both, tt)
xkp  out  vss  vdda vdda sg13_hv_pmos w=0.3u l=60u   ; pulls out toward vdda (rest state); also flips it when VDDL drops
xkn  out_b vdda vss vss  sg13_hv_nmos w=0.15u l=120u ; pulls out_b toward vss (rest state); ~0.6 uA through xpb while running
*** ramp aid: couple out up with vdda and hold out_b at vss while the devices have no gm
*** (VDDA < ~1.5 V on a 1 us ramp); MINUS, the bottom plate with more parasitic, on the rail
xcu  out  vdda cap_cmim w=6u l=6u                    ; 54 fF: halves the out_b excursion of a 1 us ramp
xcd  out_b vss cap_cmim w=6u l=6u                    ; 54 fF: twin, keeps out_b at vss; slows each edge ~25 ns
.ends level_shift
