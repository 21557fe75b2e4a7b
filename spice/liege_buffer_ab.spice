* liege_buffer_ab: unity-gain output buffer macro with the class-AB output stage, top level
.include bias.spice
.include core_ab.spice
.include power_down.spice

.subckt liege_buffer_ab vdda vddl vss inp inn out run
xbias vdda vss pd pd_b vbp vbpc vbnc vbn bias
xcore vdda vss inp inn out vbp vbpc vbnc vbn pd pd_b core_ab
xpd   vdda vddl vss run pd pd_b vbp vbpc vbnc vbn power_down
.ends liege_buffer_ab
