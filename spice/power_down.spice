* power_down: run (1.2 V logic) to pd, pd_b (VDDA levels) and the gate clamps of the bias lines.
* run = 0 (or VDDL absent): pd = vdda, pd_b = 0; clamps pull vbp, vbpc to vdda and vbn, vbnc to vss.
* Wake-up budget: bias up within 2 us of run rising (architecture.md).
.include level_shift.spice
.subckt power_down vdda vddl vss run pd pd_b vbp vbpc vbnc vbn
xinv run_b run vddl vss sg13g2_inv_1                ; kit inverter on VDDL: the level shifter's complementary input
xls  vdda vddl vss run_b run pdl pdl_b level_shift  ; latch out pdl follows run_b; rests at pdl = vdda without VDDL
*** line drivers: the latch (about 3 uA of pull-up at ss_hot) sees two gates only; pd_b (six bias gates, two
*** clamps) and pd (four bias gates, two clamps, the core's two clamps, one of them 160 um wide) get
*** rail-to-rail drive, so pd_b reaches VDDA while running and the op converges at ss_hot (docs/failures.md).
*** Two-high stacks keep two off devices in each VDDA-VSS path (DR-11); no static current.
xbp1 bp1  pdl  vdda vdda sg13_hv_pmos w=2u l=0.5u     ; pd_b = not pdl, pull-up 1 of 2: the stack sources 70 uA at ss_hot into VDDA/2, 20x the latch
xbp2 pd_b pdl  bp1  vdda sg13_hv_pmos w=2u l=0.5u     ; pull-up 2 of 2, twin of xbp1 (short L: speed, not matching)
xbn2 pd_b pdl  bn1  vss  sg13_hv_nmos w=1u l=0.5u     ; pull-down 2 of 2: half the PMOS width for the mobility ratio, 113 uA at ss_hot
xbn1 bn1  pdl  vss  vss  sg13_hv_nmos w=1u l=0.5u     ; pull-down 1 of 2, twin of xbn2
xdp1 dp1  pdl_b vdda vdda sg13_hv_pmos w=2u l=0.5u    ; pd = not pdl_b, pull-up 1 of 2, as xbp1
xdp2 pd   pdl_b dp1  vdda sg13_hv_pmos w=2u l=0.5u    ; pull-up 2 of 2, as xbp2
xdn2 pd   pdl_b dn1  vss  sg13_hv_nmos w=1u l=0.5u    ; pull-down 2 of 2, as xbn2
xdn1 dn1  pdl_b vss  vss  sg13_hv_nmos w=1u l=0.5u    ; pull-down 1 of 2, as xbn1
*** clamps: on only in power-down; hold the lines against the bias devices at PD entry (~10-30 uA)
xcp1 vbp  pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u   ; vbp to vdda; ~0.1 mA at Vsg = VDDA, 10 fF of gate on pd_b
xcp2 vbpc pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u   ; vbpc to vdda; as xcp1
xcn1 vbn  pd   vss  vss  sg13_hv_nmos w=2u l=0.5u   ; vbn to vss; holds the diode line against a full K-device surge
xcn2 vbnc pd   vss  vss  sg13_hv_nmos w=2u l=0.5u   ; vbnc to vss; as xcn1
.ends power_down
