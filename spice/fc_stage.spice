* fc_stage: PMOS-input folded cascode, first stage of liege-buffer.
* Fingers (ng) keep each finger at or under 10 um, the model's fitted width range (cornerMOShv.lib).
* Currents: tail 30 uA, folding sinks 60 uA, output branches 45 uA; stage 1 ~ 120 uA. The plan's 35 uA
* branches gave gmc = 0.40 mS (2.35 gm1) and a 8.6 dB gain margin at 20 pF (loop, tt); 45 uA at the same
* contract densities gives gmc = 0.50 mS (+ gmbs 0.13 mS), about 3 gm1 (DR-1), for 20 uA more.
* gm1 ~ 170 uS (pair at the bias multiplier's unit density, DR-10).
* The load is a PMOS low-voltage cascode mirror with its input on the inn side, so both halves of gm1
* reach y (DR-13). y is the inp-side output (inverting from inp; the NMOS driver re-inverts). xa is the
* inp-side folding node, the source of the output-side NMOS cascode: the low-impedance node (1/gmc) that
* takes Cc for indirect compensation.
* Bias lines (CONTRACT.md): vbn at the NMOS unit sink w=20u l=4u per 10 uA; vbp at the PMOS unit source
* w=40u l=4u per 10 uA; vbnc for NMOS cascodes w=10u l=1u per 10 uA; vbpc for PMOS cascodes w=20u l=1u
* per 10 uA. Every device below runs at its line's unit density, so the replica margins carry over.
.subckt fc_stage vdda vss inp inn y xa vbp vbpc vbnc vbn

* tail: 3 x the PMOS unit source (30 uA); L = 4 um for ro (CMRR, follower error over the input range)
xmt    tail vbp  vdda vdda sg13_hv_pmos w=120u l=4u ng=12   ; 30 uA = 3 x (40u/4u at 10 uA), Vdsat ~ 0.2 V

* input pair: each side four w=25u l=2u instances (common-centroid when drawn), own n-well on the tail
* 15 uA a side at 0.3 uA/sq, the multiplier unit's density (DR-10): gm/ID ~ 11, gm1 ~ 170 uS a side;
* W L = 200 um2 a side for offset (target sigma 1.8 mV); L = 2 um fixed by the unit density
xm1a   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; inp quarter 1 of 4, 3.75 uA
xm1b   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; inp quarter 2 of 4, separate mismatch draw
xm1c   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; inp quarter 3 of 4
xm1d   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; inp quarter 4 of 4
xm2a   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; inn quarter 1 of 4, twin of xm1a
xm2b   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; inn quarter 2 of 4
xm2c   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; inn quarter 3 of 4
xm2d   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; inn quarter 4 of 4

* NMOS folding sinks: 60 uA = 15 (pair) + 45 (branch), 6 x the NMOS unit sink (20u/4u at 10 uA);
* L = 4 um for ro (stage-1 gain) and W L = 480 um2 for matching (their gm adds to offset as gm_s/gm1)
xm3    xa   vbn  vss  vss  sg13_hv_nmos w=120u l=4u ng=12   ; output-side sink, 60 uA, Vdsat ~ 0.2 V
xm4    xb   vbn  vss  vss  sg13_hv_nmos w=120u l=4u ng=12   ; mirror-side sink, twin of xm3

* NMOS cascodes: 45 uA at the cascode unit density (10u/1u per 10 uA); L = 1 um keeps gmc/Cgs high:
* gmc ~ 0.5 mS (+ gmbs, body at vss) sets the xa pole and, with Cy, the second pole pair (DR-1)
xm5    y    vbnc xa   vss  sg13_hv_nmos w=45u l=1u ng=5    ; output-side cascode, 45 uA, source is xa
xm6    mi   vbnc xb   vss  sg13_hv_nmos w=45u l=1u ng=5    ; mirror-side cascode, twin of xm5

* PMOS low-voltage cascode mirror, input (diode at mi) on the inn side (DR-13)
* sources at the PMOS unit density (40u/4u per 10 uA): 45 uA, L = 4 um, W L = 720 um2 for matching and ro;
* their gate cap (2 x 2.2 pF) puts the mirror pole-zero doublet near 11 and 22 MHz (half the signal path)
xm7    sb   mi   vdda vdda sg13_hv_pmos w=180u l=4u ng=18   ; mirror input source, 45 uA, gate on mi
xm8    sa   mi   vdda vdda sg13_hv_pmos w=180u l=4u ng=18   ; mirror output source, twin of xm7, 1:1
* cascodes at the PMOS cascode density (20u/1u per 10 uA), gates on vbpc
xm9    mi   vbpc sb   vdda sg13_hv_pmos w=90u l=1u ng=9    ; input-side cascode, 45 uA; mi = its drain (diode node)
xm10   y    vbpc sa   vdda sg13_hv_pmos w=90u l=1u ng=9    ; output-side cascode, twin of xm9, drain on y

.ends fc_stage
