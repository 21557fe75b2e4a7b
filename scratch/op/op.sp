* run at tt, 3.3 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
.param vddl=1.2
.param cload=20p
.include cells.spice
.subckt fc_stage vdda vss inp inn y xa vbp vbpc vbnc vbn
xmt    tail vbp  vdda vdda sg13_hv_pmos w=120u l=4u ng=12
xm1a   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4
xm1b   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4
xm1c   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4
xm1d   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4
xm2a   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4
xm2b   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4
xm2c   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4
xm2d   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4
xm3    xa   vbn  vss  vss  sg13_hv_nmos w=120u l=4u ng=12
xm4    xb   vbn  vss  vss  sg13_hv_nmos w=120u l=4u ng=12
xm5    y    vbnc xa   vss  sg13_hv_nmos w=90u l=1u ng=9
xm6    mi   vbnc xb   vss  sg13_hv_nmos w=90u l=1u ng=9
xm7    sb   mi   vdda vdda sg13_hv_pmos w=180u l=4u ng=18
xm8    sa   mi   vdda vdda sg13_hv_pmos w=180u l=4u ng=18
xm9    mi   vbpc sb   vdda sg13_hv_pmos w=90u l=1u ng=9
xm10   y    vbpc sa   vdda sg13_hv_pmos w=90u l=1u ng=9
xwxb   xb   vss  cparasitic c=20f
xwmi   mi   vss  cparasitic c=20f
xwt    tail vss  cparasitic c=20f
.ends fc_stage
.subckt cs_stage vdda vss y out vbp
xm11   out  y    vss  vss  sg13_hv_nmos w=70u l=1u ng=7
xm12   out  vbp  vdda vdda sg13_hv_pmos w=800u l=4u ng=80
.ends cs_stage
.subckt level_shift vdda vddl vss in in_b out out_b
xpa1 pa   out_b vdda vdda sg13_hv_pmos w=0.5u l=4u
xpa2 out  out_b pa   vdda sg13_hv_pmos w=0.5u l=4u
xpb1 pb   out   vdda vdda sg13_hv_pmos w=0.5u l=4u
xpb2 out_b out  pb   vdda sg13_hv_pmos w=0.5u l=4u
xna1 out  in_b na   vss  sg13_hv_nmos w=2u l=0.5u
xna2 na   in_b vss  vss  sg13_hv_nmos w=2u l=0.5u
xnb1 out_b in  nb   vss  sg13_hv_nmos w=2u l=0.5u
xnb2 nb   in   vss  vss  sg13_hv_nmos w=2u l=0.5u
xkp  out  vss  vdda vdda sg13_hv_pmos w=0.3u l=60u
xkn  out_b vdda vss vss  sg13_hv_nmos w=0.15u l=120u
xcu  out  vdda cap_cmim w=6u l=6u
xcd  out_b vss cap_cmim w=6u l=6u
.ends level_shift
.subckt liege_buffer vdda vddl vss inp inn out run
xbias vdda vss pd pd_b vbp vbpc vbnc vbn bias
xcore vdda vss inp inn out vbp vbpc vbnc vbn pd core
xpd vdda vddl vss run pd pd_b vbp vbpc vbnc vbn power_down
.ends liege_buffer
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
cl out mid {cload}
rl out mid 20k
vinj inn out dc 0 ac 1
.control
op

print @n.xdut.xcore.xfc.xm1a.nsg13_hv_pmos[gm] @n.xdut.xcore.xfc.xm1a.nsg13_hv_pmos[ids]
print @n.xdut.xcore.xfc.xm5.nsg13_hv_nmos[gm] @n.xdut.xcore.xfc.xm5.nsg13_hv_nmos[gmb] @n.xdut.xcore.xfc.xm5.nsg13_hv_nmos[ids] @n.xdut.xcore.xfc.xm5.nsg13_hv_nmos[vdss]
print @n.xdut.xcore.xcs.xm11.nsg13_hv_nmos[cgg] @n.xdut.xcore.xcs.xm11.nsg13_hv_nmos[cgsol] @n.xdut.xcore.xcs.xm11.nsg13_hv_nmos[cgdol] @n.xdut.xcore.xcs.xm11.nsg13_hv_nmos[gm] @n.xdut.xcore.xcs.xm11.nsg13_hv_nmos[ids] v(xdut.xcore.y) v(xdut.xcore.xa)
print @n.xdut.xcore.xfc.xm3.nsg13_hv_nmos[gm] @n.xdut.xcore.xfc.xm3.nsg13_hv_nmos[ids] @n.xdut.xcore.xfc.xm3.nsg13_hv_nmos[vdss]
.endc
.end
