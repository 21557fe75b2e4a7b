* core: the amplifier of liege-buffer, the unit that is drawn.
* fc_stage (folded cascode) + cs_stage (class-A CS) with indirect compensation: Cc from out to xa, the
* low-impedance source of the output-side NMOS cascode: no Miller RHP zero gm2/Cc and no nulling resistor
* (the half of gm1 that enters at xa still leaves a zero pair near +-sqrt(gm2 gmc/(Cy Cc)), ~30 to 39 MHz,
* 6 to 8 GBW); Cy from y to vss sets the second pole pair (DR-1). NMOS clamps hold y and xa at vss in
* power-down (DR-9).
* Hand estimates at tt (docs/design.md): gm1 ~ 170 uS, gmc ~ 0.5 mS (+ gmbs), gm2 ~ 1.2 mS,
* GBW = gm1/(2 pi Cc) ~ 5 MHz; second pair wn = sqrt(gm2 gmc/(Cy CL)), zeta = (CL+Cc)/(2 Cc) sqrt(gmc Cy/(gm2 CL)).
* Children: the lead settles the inclusion path at integration.
.include fc_stage.spice
.include cs_stage.spice
.subckt core vdda vss inp inn out vbp vbpc vbnc vbn pd

xfc    vdda vss inp inn y xa vbp vbpc vbnc vbn fc_stage
xcs    vdda vss y out vbp cs_stage

* Cc: 60 x 60 um MIM = 5.4 pF, GBW = gm1/(2 pi Cc) ~ 5 MHz at tt (>= 3.8 MHz at ss with +10 % MIM and R);
* the bottom plate (MINUS), with the larger plate-to-substrate parasitic, goes on out, which already
* carries 2 to 20 pF of load; the top plate (PLUS, Metal3 side) goes on xa, whose 1/gmc pole minds it
xcc    xa   out  cap_cmim w=60u l=60u
* Cy: 38 x 38 um MIM = 2.2 pF (plus the driver's Cgs ~ 0.14 pF): a larger Cy damps the pair at CL = Cc
* but lowers its real pole gm2 Cc/(Cy (CL + Cc)) at 20 pF; 2.2 pF gives the best worst-case phase and
* gain margin over 2, 5 and 20 pF (loop, tt; swept 1.9 to 3.75 pF);
* bottom plate (MINUS) on vss, where its parasitic is shorted; top plate (PLUS) on y
xcy    y    vss  cap_cmim w=38u l=38u

* power-down clamps, gate pd (= VDDA in power-down, 0 running)
* y: only leakage to hold once vbp, vbpc are at vdda and vbn, vbnc at vss; small device, little load on y
xmcy   y    pd   vss  vss  sg13_hv_nmos w=2u l=0.5u   ; y clamp, W/L = 4: off leakage << 1 nA at 27 C
* xa: out driven 0 to VDDA with 1 ns edges through 5.4 pF pushes ~20 mA into xa; W/L = 355 at Vgs = VDDA
* holds xa within 0.2 V of vss at ff_hot (W/L = 220 let it reach -0.27 V there, pdxa bench, DR-9);
* its Cdb (~0.15 pF) adds to the 1/gmc node; off while running with only the 0.3 V of xa across it
xmcx   xa   pd   vss  vss  sg13_hv_nmos w=160u l=0.45u ng=16 ; xa clamp
.ends core
