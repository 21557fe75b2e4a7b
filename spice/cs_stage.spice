* cs_stage: class-A common-source second stage
.subckt cs_stage vdda vss y out vbp

xm11   out  y    vss  vss  sg13_hv_nmos w=70u l=1u ng=7    ; driver, 200 uA at 2.9 uA/sq: gm2 1.6 mS, Vgs 0.85 V
xm12   out  vbp  vdda vdda sg13_hv_pmos w=800u l=4u ng=80  ; load, 20 unit sources, 200 uA

.ends cs_stage
