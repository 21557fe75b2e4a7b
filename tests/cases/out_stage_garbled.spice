* core_ab with a finger that lost a terminal
.subckt core_ab vdda vss inp inn out vbp vbpc vbnc vbn pd pd_b
X0 out yp vdda vdda sg13_hv_pmos w=7u l=0.6u
X1 out yn vss sg13_hv_nmos w=4u l=1u
.ends core_ab
