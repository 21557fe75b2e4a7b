* core_ab: folded cascode, floating class-AB control, push-pull output, indirect compensation
.include fc_ab_stage.spice
.include ab_stage.spice
.subckt core_ab vdda vss inp inn out vbp vbpc vbnc vbn pd pd_b

xfc    vdda vss inp inn yp yn xa vbp vbpc vbnc vbn pd pd_b fc_ab_stage
xab    vdda vss yp yn out ab_stage

* compensation
* Cc runs from out to xa only: a capacitor on sa would lift it above vdda when out is driven in power-down.
xcc    xa   out  cap_cmim w=56u l=56u   ; Cc 4.7 pF, gm1/Cc 15 % above the class-A core's: ugf 3.3 MHz with 1 kOhm at ss_hot
* Cy is split between the two output gates, each to its device's source. Most of it sits on yp, so
* xmp does not turn on ahead of xmn when the floating pair first conducts on wake-up, while xmn's gate
* still waits for xa to charge.
xcyn   yn   vss  cap_cmim w=10u l=10u   ; 0.15 pF
xcyp   yp   vdda cap_cmim w=26u l=26u   ; 1.0 pF; MINUS, with more parasitic, on the rail

* vbp's soft start
* The class-A stage hangs 12 pF of load gates on vbp and this core 2.2 pF, so vbp's soft start had five
* times less to charge, and the tail and stacks came up before xa had followed: 3 pF more slows it enough.
xcbp   vbp  vdda cap_cmim w=45u l=45u   ; 3.0 pF; MINUS on the rail

* late clamp lines
* pdl rises once pd_b has fallen, after the floating gates. ph rises late in pd's slow ramp, when the
* weak clamp has walked xa down, and falls last on wake-up, about 0.1 us after run.
xl1p   l1   pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u    ; two-high stacks: two off devices across VDDA in either state
xl2p   pdl  pd_b l1   vdda sg13_hv_pmos w=1u l=0.5u
xl2n   pdl  pd_b l2   vss  sg13_hv_nmos w=1u l=0.5u
xl1n   l2   pd_b vss  vss  sg13_hv_nmos w=1u l=0.5u
xh1p   h1   pd   vdda vdda sg13_hv_pmos w=2u l=0.5u    ; strong pull-up, weak pull-down: ph_b trips high in pd's ramp
xh2p   ph_b pd   h1   vdda sg13_hv_pmos w=2u l=0.5u
xh2n   ph_b pd   h2   vss  sg13_hv_nmos w=0.3u l=4u
xh1n   h2   pd   vss  vss  sg13_hv_nmos w=0.3u l=4u
xk1p   k1   ph_b vdda vdda sg13_hv_pmos w=2u l=0.5u    ; drives xmcx's gate
xk2p   ph   ph_b k1   vdda sg13_hv_pmos w=2u l=0.5u
xk2n   ph   ph_b k2   vss  sg13_hv_nmos w=0.3u l=4u    ; slow fall: xa stays clamped through vbnc's overshoot on wake-up
xk1n   k2   ph_b vss  vss  sg13_hv_nmos w=0.3u l=4u

* power-down clamps, after the floating gates
xcpp   yp   pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u            ; xmp off
xcnn   yn   pdl  vss  vss  sg13_hv_nmos w=2u l=0.5u            ; xmn off
xcxw   xa   pd   vss  vss  sg13_hv_nmos w=0.3u l=10u           ; weak: walks xa from 0.36 V to vss in about 2.5 us, before ph
xmcx   xa   ph   vss  vss  sg13_hv_nmos w=160u l=0.45u ng=16   ; holds xa within 0.2 V of vss when out is driven

.ends core_ab
