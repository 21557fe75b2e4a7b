* liege_buffer: the unity-gain output buffer macro, top level (architecture.md, block diagram).
* bias (constant-gm beta multiplier) feeds core (folded-cascode first stage, class-A second stage, indirect
* compensation) and power_down (level shifter and clamps) holds both off while run is low.
* The follower is closed outside: out to inn. run is 1.2 V logic on vddl; vdda is 2.5 to 3.6 V.
.include bias.spice
.include core.spice
.include power_down.spice

.subckt liege_buffer vdda vddl vss inp inn out run
xbias vdda vss pd pd_b vbp vbpc vbnc vbn bias
xcore vdda vss inp inn out vbp vbpc vbnc vbn pd core
xpd vdda vddl vss run pd pd_b vbp vbpc vbnc vbn power_down
.ends liege_buffer
