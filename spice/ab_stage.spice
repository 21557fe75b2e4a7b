* ab_stage: push-pull common-source output stage
.subckt ab_stage vdda vss yp yn out

xmn    out  yn   vss  vss  sg13_hv_nmos w=48u l=1u ng=12  ; 12 copies of the stack's xnd1: 128 uA quiescent at tt, sinks 1.5 mA at 0.3 V
xmp    out  yp   vdda vdda sg13_hv_pmos w=84u l=0.6u ng=12 ; 12 copies of the stack's xpd1: 128 uA quiescent at tt, sources 0.5 mA at vdda - 1.3 V

.ends ab_stage
