* The cells of bench loop
* bias
.subckt bias vdda vss pd pd_b vbp vbpc vbnc vbn
xmp1 na na vdda vdda sg13_hv_pmos w=66.7u l=2u ng=4
xmp2a nb na sr sr sg13_hv_pmos w=66.7u l=2u ng=4
xmp2b nb na sr sr sg13_hv_pmos w=66.7u l=2u ng=4
xmp2c nb na sr sr sg13_hv_pmos w=66.7u l=2u ng=4
xmp2d nb na sr sr sg13_hv_pmos w=66.7u l=2u ng=4
xr1 vdda sr vss rppd w=2u l=17.8u b=3
xmn3 vbn vbn vss vss sg13_hv_nmos w=20u l=4u ng=2
xmn4 d4 vbn vss vss sg13_hv_nmos w=20u l=4u ng=2
xsw1 na pd_b d4 vss sg13_hv_nmos w=1u l=1u
xsw2 nb pd_b vbn vss sg13_hv_nmos w=1u l=1u
xmca na pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u
xmnb d5 vbn vss vss sg13_hv_nmos w=20u l=4u ng=2
xsw3 vbp pd_b d5 vss sg13_hv_nmos w=1u l=1u
xmpb vbp vbp vdda vdda sg13_hv_pmos w=40u l=4u ng=4
xmpr pt vbpc vdda vdda sg13_hv_pmos w=9u l=4u
xmpc vbpc vbpc pt vdda sg13_hv_pmos w=20u l=1u ng=2
xsw4 vbpc pd_b d6 vss sg13_hv_nmos w=1u l=1u
xmnc d6 vbn vss vss sg13_hv_nmos w=20u l=4u ng=2
xsw5 s7 pd vdda vdda sg13_hv_pmos w=8u l=0.5u
xmps vbnc vbp s7 s7 sg13_hv_pmos w=40u l=4u ng=4
xmnt vbnc vbnc nt vss sg13_hv_nmos w=10u l=1u
xmnr nt vbnc vss vss sg13_hv_nmos w=3.2u l=4u
xms1 sp pd vdda vdda sg13_hv_pmos w=0.3u l=30u
xms2 st pd sp vdda sg13_hv_pmos w=0.3u l=30u
xmsd st vbn vss vss sg13_hv_nmos w=2u l=1u
xmsn st pd vss vss sg13_hv_nmos w=0.5u l=0.5u
xmsu na st su vss sg13_hv_nmos w=1u l=1u
xsw6 su pd_b vss vss sg13_hv_nmos w=1u l=1u
xcw1 vbp  vdda cparasitic c=20f
xcw2 vbpc vdda cparasitic c=20f
xcw3 vbnc vss  cparasitic c=20f
xcw4 vbn  vss  cparasitic c=20f
.ends bias

* core
.subckt fc_stage vdda vss inp inn y xa vbp vbpc vbnc vbn
xmt tail vbp vdda vdda sg13_hv_pmos w=120u l=4u ng=12
xm1a xa inp tail tail sg13_hv_pmos w=25u l=2u ng=4
xm1b xa inp tail tail sg13_hv_pmos w=25u l=2u ng=4
xm1c xa inp tail tail sg13_hv_pmos w=25u l=2u ng=4
xm1d xa inp tail tail sg13_hv_pmos w=25u l=2u ng=4
xm2a xb inn tail tail sg13_hv_pmos w=25u l=2u ng=4
xm2b xb inn tail tail sg13_hv_pmos w=25u l=2u ng=4
xm2c xb inn tail tail sg13_hv_pmos w=25u l=2u ng=4
xm2d xb inn tail tail sg13_hv_pmos w=25u l=2u ng=4
xm3 xa vbn vss vss sg13_hv_nmos w=120u l=4u ng=12
xm4 xb vbn vss vss sg13_hv_nmos w=120u l=4u ng=12
xm5 y vbnc xa vss sg13_hv_nmos w=90u l=1u ng=9
xm6 mi vbnc xb vss sg13_hv_nmos w=90u l=1u ng=9
xm7 sb mi vdda vdda sg13_hv_pmos w=180u l=4u ng=18
xm8 sa mi vdda vdda sg13_hv_pmos w=180u l=4u ng=18
xm9 mi vbpc sb vdda sg13_hv_pmos w=90u l=1u ng=9
xm10 y vbpc sa vdda sg13_hv_pmos w=90u l=1u ng=9
xwxb   xb   vss  cparasitic c=20f
xwmi   mi   vss  cparasitic c=20f
xwt    tail vss  cparasitic c=20f
.ends fc_stage

.subckt cs_stage vdda vss y out vbp
xm11 out y vss vss sg13_hv_nmos w=70u l=1u ng=7
xm12 out vbp vdda vdda sg13_hv_pmos w=800u l=4u ng=80
.ends cs_stage

.subckt core vdda vss inp inn out vbp vbpc vbnc vbn pd
xfc vdda vss inp inn y xa vbp vbpc vbnc vbn fc_stage
xcs vdda vss y out vbp cs_stage
xcc xa out cap_cmim w=60u l=60u
xcy y vss cap_cmim w=38u l=38u
xmcy y pd vss vss sg13_hv_nmos w=2u l=0.5u
xmcx xa pd vss vss sg13_hv_nmos w=160u l=0.45u ng=16
xwy    y    vss  cparasitic c=20f
xwx    xa   vss  cparasitic c=30f
xwo    out  vss  cparasitic c=30f
.ends core

* power_down
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06 m=1
.ends sg13g2_inv_1

.subckt level_shift vdda vddl vss in in_b out out_b
xpa1 pa out_b vdda vdda sg13_hv_pmos w=0.5u l=4u
xpa2 out out_b pa vdda sg13_hv_pmos w=0.5u l=4u
xpb1 pb out vdda vdda sg13_hv_pmos w=0.5u l=4u
xpb2 out_b out pb vdda sg13_hv_pmos w=0.5u l=4u
xna1 out in_b na vss sg13_hv_nmos w=2u l=0.5u
xna2 na in_b vss vss sg13_hv_nmos w=2u l=0.5u
xnb1 out_b in nb vss sg13_hv_nmos w=2u l=0.5u
xnb2 nb in vss vss sg13_hv_nmos w=2u l=0.5u
xkp out vss vdda vdda sg13_hv_pmos w=0.3u l=60u
xkn out_b vdda vss vss sg13_hv_nmos w=0.15u l=120u
xcu out vdda cap_cmim w=6u l=6u
xcd out_b vss cap_cmim w=6u l=6u
.ends level_shift

.subckt power_down vdda vddl vss run pd pd_b vbp vbpc vbnc vbn
xinv run_b run vddl vss sg13g2_inv_1
xls vdda vddl vss run_b run pdl pdl_b level_shift
xbp1 bp1 pdl vdda vdda sg13_hv_pmos w=2u l=0.5u
xbp2 pd_b pdl bp1 vdda sg13_hv_pmos w=2u l=0.5u
xbn2 pd_b pdl bn1 vss sg13_hv_nmos w=1u l=0.5u
xbn1 bn1 pdl vss vss sg13_hv_nmos w=1u l=0.5u
xdp1 dp1 pdl_b vdda vdda sg13_hv_pmos w=2u l=0.5u
xdp2 pd pdl_b dp1 vdda sg13_hv_pmos w=2u l=0.5u
xdn2 pd pdl_b dn1 vss sg13_hv_nmos w=1u l=0.5u
xdn1 dn1 pdl_b vss vss sg13_hv_nmos w=1u l=0.5u
xcp1 vbp pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u
xcp2 vbpc pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u
xcn1 vbn pd vss vss sg13_hv_nmos w=2u l=0.5u
xcn2 vbnc pd vss vss sg13_hv_nmos w=2u l=0.5u
.ends power_down
