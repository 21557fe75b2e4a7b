* cs_stage: class-A common-source second stage of liege-buffer.
* ~150 uA quiescent; sinks 75 uA of load at out = 0.3 V (225 uA in the driver) and sources 25 uA at
* out = VDDA - 1.3 V (125 uA left in the driver), at 3.6 V into 20 kOhm to VDDA/2.
.subckt cs_stage vdda vss y out vbp

* NMOS driver: W/L = 50 at 150 uA (3 uA/sq, gm/ID ~ 7.7): gm2 ~ 1.16 mS at tt; with Cy ~ 2.3 pF it puts
* the second pole pair at wn = sqrt(gm2 gmc/(Cy CL)) ~ 4 GBW at 20 pF (DR-1);
* Vgs ~ 0.83 V at 125 uA keeps y well above the sink + cascode Vdsat (DR-8); at out = 0.3 V it takes
* 225 uA at Vgs ~ 0.94 V; L = 1 um keeps Cgd (a feed-forward path around Cc) and the off-leakage W/L small
xm11   out  y    vss  vss  sg13_hv_nmos w=50u l=1u ng=5    ; driver, 150 uA quiescent

* PMOS current-source load: 15 x the PMOS unit source (40u/4u at 10 uA) = 150 uA; L = 4 um for ro
xm12   out  vbp  vdda vdda sg13_hv_pmos w=600u l=4u ng=60   ; load, 150 uA, |Vdsat| ~ 0.2 V: sources to VDDA - 0.3 V

.ends cs_stage
