* power_down: run to pd and pd_b, and the gate clamps of the bias lines
.include level_shift.spice
.subckt power_down vdda vddl vss run pd pd_b vbp vbpc vbnc vbn

xinv run_b run vddl vss sg13g2_inv_1                ; kit inverter on VDDL, the shifter's second input
xls  vdda vddl vss run_b run pdl pdl_b level_shift  ; pdl = vdda in power-down and without VDDL

* entry order
* First the load fades: eb follows pdl within 20 to 60 ns and a weak clamp lifts vbp toward vdda
* while the follower still drives out. pd rises through a slow pull-up and clamps y, xa and the NMOS
* lines 0.5 to 2.6 us after entry; pd_b follows pd. On wake-up all three move within 40 ns of run.
* Every line comes from pdl, which the pull-down stack holds hard while running: lines from the weakly
* held pdl_b sagged under the simulator's gmin steps and took the bias into its zero-current state.

* eb: inverter from pdl
xep1 ep1  pdl  vdda vdda sg13_hv_pmos w=2u l=0.5u    ; two-high stacks: two off devices across VDDA in either state
xep2 eb   pdl  ep1  vdda sg13_hv_pmos w=2u l=0.5u
xen2 eb   pdl  en1  vss  sg13_hv_nmos w=1u l=0.5u    ; half the PMOS width for the mobility ratio
xen1 en1  pdl  vss  vss  sg13_hv_nmos w=1u l=0.5u

* pd: inverter from eb with a slow pull-up
xdp1 dp1  eb    vdda vdda sg13_hv_pmos w=0.3u l=10u  ; two-high weak stack, 0.55 to 2.5 uA
xdp2 pd   eb    dp1  vdda sg13_hv_pmos w=0.3u l=10u
xdn2 pd   eb    dn1  vss  sg13_hv_nmos w=1u l=0.5u   ; fast pull-down: wake-up is not held back
xdn1 dn1  eb    vss  vss  sg13_hv_nmos w=1u l=0.5u
xcpd pd   vdda cap_cmim w=32u l=32u                   ; 1.5 pF sets the slow edge; MINUS on the rail

* pd_b: inverter from pd, its pull-up also cut by pdl
* On a VDDA ramp without VDDL, pd lags the supply behind its weak pull-up; pdl rises with vdda, so
* pd_b stays low. On entry pdl cuts the pull-up first and pd_b floats high until pd pulls it down.
xbp1 bp1  pdl  vdda vdda sg13_hv_pmos w=4u l=0.5u    ; six bias gates and two clamps on pd_b
xbp2 pd_b pd   bp1  vdda sg13_hv_pmos w=4u l=0.5u
xbn2 pd_b pd   bn1  vss  sg13_hv_nmos w=2u l=0.5u
xbn1 bn1  pd   vss  vss  sg13_hv_nmos w=2u l=0.5u
xch  pd_b vss  cap_cmim w=6u l=6u                    ; 54 fF holds pd_b down against the clamps' gate coupling on a ramp

* clamps, on only in power-down
xcp1 vbp  eb   vdda vdda sg13_hv_pmos w=2u l=2u      ; weak, but above the 10 uA of the unit sink that the filter bypass joins to vbp
xcp3 vbp  pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u    ; holds vbp at vdda once pd_b is low
xcp2 vbpc pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u    ; vbpc to vdda, ~0.1 mA
xcn1 vbn  pd   vss  vss  sg13_hv_nmos w=2u l=0.5u    ; vbn to vss, holds the diode line against a K-device surge
xcn2 vbnc pd   vss  vss  sg13_hv_nmos w=2u l=0.5u    ; vbnc to vss
.ends power_down
