* core_ab with its output stage left out
.subckt core_ab vdda vss inp inn out vbp vbpc vbnc vbn pd pd_b
X0 yp pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u
X1 out yp xa vdda sg13_hv_pmos w=7u l=0.6u
X2 out vbn vss vss sg13_hv_nmos w=4u l=1u
X3 xa out cap_cmim l=56u w=56u
.ends core_ab
