* power_down with a spare clamp that the layout does not draw
.include ../../spice/level_shift.spice
.subckt power_down vdda vddl vss run pd pd_b vbp vbpc vbnc vbn

xinv run_b run vddl vss sg13g2_inv_1
xls  vdda vddl vss run_b run pdl pdl_b level_shift

xep1 ep1  pdl  vdda vdda sg13_hv_pmos w=2u l=0.5u
xep2 eb   pdl  ep1  vdda sg13_hv_pmos w=2u l=0.5u
xen2 eb   pdl  en1  vss  sg13_hv_nmos w=1u l=0.5u
xen1 en1  pdl  vss  vss  sg13_hv_nmos w=1u l=0.5u

xdp1 dp1  eb    vdda vdda sg13_hv_pmos w=0.3u l=10u
xdp2 pd   eb    dp1  vdda sg13_hv_pmos w=0.3u l=10u
xdn2 pd   eb    dn1  vss  sg13_hv_nmos w=1u l=0.5u
xdn1 dn1  eb    vss  vss  sg13_hv_nmos w=1u l=0.5u
xcpd pd   vdda cap_cmim w=32u l=32u

xbp1 bp1  pdl  vdda vdda sg13_hv_pmos w=4u l=0.5u
xbp2 pd_b pd   bp1  vdda sg13_hv_pmos w=4u l=0.5u
xbn2 pd_b pd   bn1  vss  sg13_hv_nmos w=2u l=0.5u
xbn1 bn1  pd   vss  vss  sg13_hv_nmos w=2u l=0.5u
xch  pd_b vss  cap_cmim w=6u l=6u

xcp1 vbp  eb   vdda vdda sg13_hv_pmos w=1u l=2u
xcp3 vbp  pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u
xcp2 vbpc pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u
xcn1 vbn  pd   vss  vss  sg13_hv_nmos w=2u l=0.5u
xcn2 vbnc pd   vss  vss  sg13_hv_nmos w=2u l=0.5u
xspare vbn pd vss vss sg13_hv_nmos w=2u l=0.5u
.ends power_down
