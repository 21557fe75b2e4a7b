* core_ab as drawn in the schematic: the output devices in xab, an instance of ab_stage
.subckt fc_ab_stage vdda vss inp inn yp yn xa vbp
xmt tail vbp vdda vdda sg13_hv_pmos w=120u l=4u ng=12
xm1 xa inp tail tail sg13_hv_pmos w=25u l=2u ng=4
xm10 out yp vdda vdda sg13_hv_pmos w=9u l=1u     ; its out is a net of its own, not core_ab's
.ends fc_ab_stage

.subckt ab_stage vdda vss yp yn out
xmn out yn vss vss sg13_hv_nmos w=48u l=1u ng=12
xmp out yp vdda vdda sg13_hv_pmos w=84u l=0.6u ng=12
.ends ab_stage

.subckt core_ab vdda vss inp inn out vbp vbpc vbnc vbn pd pd_b
xfc vdda vss inp inn yp yn xa vbp fc_ab_stage
xab vdda vss yp yn out ab_stage
xcc xa out cap_cmim w=56u l=56u
xcpp yp pd_b vdda vdda sg13_hv_pmos w=2u l=0.5u
.ends core_ab
