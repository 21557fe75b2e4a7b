* core_ab as extracted: fingers renumbered, drain and source swapped on some
.subckt core_ab vdda vss inp inn out vbp vbpc vbnc vbn pd pd_b
X0 out yp vdda vdda sg13_hv_pmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.6u pre_layout=0
X1 vdda yp out vdda sg13_hv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.6u pre_layout=0
X2 yn vbnc xa vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X3 vss yn out vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X4 out yn vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u
+ w=4u l=1u pre_layout=0
X5 vdda yp out vdda sg13_hv_pmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.6u pre_layout=0
X6 yp pd_b vdda vdda sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X7 out yp l1 vdda sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X8 out yn vdda vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X9 xa out cap_cmim l=56u w=56u
Cw0 out vss 1.2e-14
Cw1 yp vdda 3.31f
Rfloat1 net_12_7 0 1e15
.ends core_ab
