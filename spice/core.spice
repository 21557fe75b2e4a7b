* core: folded cascode, class-A output, indirect compensation
.include fc_stage.spice
.include cs_stage.spice
.subckt core vdda vss inp inn out vbp vbpc vbnc vbn pd

xfc    vdda vss inp inn y xa vbp vbpc vbnc vbn fc_stage
xcs    vdda vss y out vbp cs_stage

* compensation
* The bottom plate (second terminal) carries the larger parasitic to substrate, so it goes on out for Cc
* and on vss for Cy, where it costs least.
xcc    xa   out  cap_cmim w=60u l=60u   ; Cc 5.4 pF into the cascode source: GBW gm1/(2 pi Cc)
xcy    y    vss  cap_cmim w=38u l=38u   ; Cy 2.2 pF: damps the second pole pair

* power-down clamps
xmcy   y    pd   vss  vss  sg13_hv_nmos w=2u l=0.5u            ; holds the driver off, leakage only
xmcx   xa   pd   vss  vss  sg13_hv_nmos w=160u l=0.45u ng=16   ; W/L 355: holds xa within 0.2 V of vss when out is driven

.ends core
