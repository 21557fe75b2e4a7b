* fc_stage: PMOS-input folded cascode
.subckt fc_stage vdda vss inp inn y xa vbp vbpc vbnc vbn

* tail
xmt    tail vbp  vdda vdda sg13_hv_pmos w=120u l=4u ng=12   ; 3 unit sources, 30 uA, L for ro

* input pair, own n-well on the tail
* Each side is four separate instances, so each quarter draws its own mismatch and can sit in the
* common-centroid pattern of the layout.
xm1a   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; 3.75 uA, multiplier unit density, gm/ID 11
xm1b   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm1c   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm1d   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm2a   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm2b   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm2c   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm2d   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a

* folding sinks
xm3    xa   vbn  vss  vss  sg13_hv_nmos w=120u l=4u ng=12   ; 6 unit sinks, 60 uA, L and area for ro and offset
xm4    xb   vbn  vss  vss  sg13_hv_nmos w=120u l=4u ng=12   ; twin of xm3

* NMOS cascodes
xm5    y    vbnc xa   vss  sg13_hv_nmos w=120u l=0.6u ng=12 ; 45 uA, short and wide for gm/ID 20: gmc 0.88 mS damps the second pair
xm6    mi   vbnc xb   vss  sg13_hv_nmos w=120u l=0.6u ng=12 ; twin of xm5

* PMOS cascode mirror, input on the inn side
xm7    sb   mi   vdda vdda sg13_hv_pmos w=180u l=4u ng=18   ; 45 uA at the unit source density, area for offset
xm8    sa   mi   vdda vdda sg13_hv_pmos w=180u l=4u ng=18   ; twin of xm7, 1:1
xm9    mi   vbpc sb   vdda sg13_hv_pmos w=90u l=1u ng=9    ; 45 uA at the cascode density, diode node mi
xm10   y    vbpc sa   vdda sg13_hv_pmos w=90u l=1u ng=9    ; twin of xm9

.ends fc_stage
