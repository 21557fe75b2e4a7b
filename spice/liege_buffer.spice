* liege_buffer: unity-gain output buffer macro, top level
.include bias.spice
.include core.spice
.include power_down.spice

.subckt liege_buffer vdda vddl vss inp inn out run
xbias vdda vss pd pd_b vbp vbpc vbnc vbn bias
xcore vdda vss inp inn out vbp vbpc vbnc vbn pd core
xpd   vdda vddl vss run pd pd_b vbp vbpc vbnc vbn power_down
.ends liege_buffer
