* fc_ab_stage: PMOS-input folded cascode with a floating class-AB control in its output branch
.subckt fc_ab_stage vdda vss inp inn yp yn xa vbp vbpc vbnc vbn pd pd_b

* tail
xmt    tail vbp  vdda vdda sg13_hv_pmos w=120u l=4u ng=12   ; 3 unit sources, 30 uA, L for ro

* input pair, own n-well on the tail
xm1a   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; 3.75 uA, multiplier unit density, gm/ID 11
xm1b   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm1c   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm1d   xa   inp  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm2a   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm2b   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm2c   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a
xm2d   xb   inn  tail tail sg13_hv_pmos w=25u l=2u ng=4    ; twin of xm1a

* folding sinks
xm3    xa   vbn  vss  vss  sg13_hv_nmos w=120u l=4u ng=12   ; 6 unit sinks, 60 uA
xm4    xb   vbn  vss  vss  sg13_hv_nmos w=120u l=4u ng=12   ; twin of xm3

* NMOS cascodes
xm5    yn   vbnc xa   vss  sg13_hv_nmos w=160u l=1u ng=16  ; 45 uA, l=1u for gm ro 90: stage-1 gain with 1 kOhm; gmc 0.78 mS
xm6    mi   vbnc xb   vss  sg13_hv_nmos w=160u l=1u ng=16  ; twin of xm5

* PMOS cascode mirror, input on the inn side
xm7    sb   mi   vdda vdda sg13_hv_pmos w=180u l=4u ng=18   ; 45 uA at the unit source density
xm8    sa   mi   vdda vdda sg13_hv_pmos w=180u l=4u ng=18   ; twin of xm7, 1:1
xm9    mi   vbpc sb   vdda sg13_hv_pmos w=90u l=1u ng=9    ; 45 uA at the cascode density, diode node mi
xm10   yp   vbpc sa   vdda sg13_hv_pmos w=90u l=1u ng=9    ; twin of xm9

* floating class-AB control
* Each floating device carries half the branch and sits in a translinear loop with its stack:
* vdda - vfp = Vsg(xmp) + Vsg(xmfp) and vfn = Vgs(xmn) + Vgs(xmfn). Their power-down switches sit in
* the sources, where the gate drive is strongest when the device carries the most, and each stack
* holds a copy at its own current, so the drop cancels in the loop.
xmfp   yn   vfp  fs   vdda sg13_hv_pmos w=40u l=0.6u ng=8  ; 22 uA, twice xpd2
xsfp   fs   pd   yp   vdda sg13_hv_pmos w=20u l=0.5u ng=2  ; series switch, twice xspd
xmfn   yp   vfn  fns  vss  sg13_hv_nmos w=8u l=1u ng=2     ; 22 uA, twice xnd2
xsfn   fns  pd_b yn   vss  sg13_hv_nmos w=10u l=0.5u ng=2  ; series switch, twice xsnd

* NMOS stack: vfn two diodes over vss, fed from vbp
xsn    sn   vbp  vdda vdda sg13_hv_pmos w=40u l=4u ng=4    ; unit source, 10 uA: fades with the tail
xssn   vfn  pd   sn   vdda sg13_hv_pmos w=2u l=0.5u        ; series switch: two off devices once vfn is clamped
xnd2   vfn  vfn  nds  vss  sg13_hv_nmos w=4u l=1u          ; stands for xmfn
xsnd   nds  pd_b nd   vss  sg13_hv_nmos w=5u l=0.5u        ; stands for xsfn
xnd1   nd   nd   vss  vss  sg13_hv_nmos w=4u l=1u          ; stands for a finger of xmn

* PMOS stack: vfp two diodes under vdda, sunk from vbp through a mirror of its own
* A sink copied from xnd1 waits until vfn has charged, so vfp would follow vfn on wake-up.
xsq    sq   vbp  vdda vdda sg13_hv_pmos w=10u l=4u         ; quarter unit source, 2.5 uA
xssq   nq   pd   sq   vdda sg13_hv_pmos w=1u l=0.5u        ; series switch
xnq    nq   nq   vss  vss  sg13_hv_nmos w=4u l=1u          ; diode, wide for a low Vdsat on xnm
xpd1   pd1  pd1  vdda vdda sg13_hv_pmos w=7u l=0.6u        ; stands for a finger of xmp
xspd   pds  pd   pd1  vdda sg13_hv_pmos w=10u l=0.5u       ; stands for xsfp
xpd2   vfp  vfp  pds  vdda sg13_hv_pmos w=20u l=0.6u ng=4  ; stands for xmfp
xsnm   vfp  pd_b sm   vss  sg13_hv_nmos w=8u l=0.5u        ; series switch: two off devices once vfp is clamped
xnm    sm   nq   vss  vss  sg13_hv_nmos w=16u l=1u ng=2    ; 4 x xnq, 10 uA: vfp sits 0.4 V over vss at ss_cold

* equal rise of the floating gates on wake-up
* vfp carries three times vfn's gate capacitance; if vfn rises first, xmfn alone takes the branch
* current and leaves yp undefined, which drives out before the loop has its gain.
xcsn   vfn  vss  cap_cmim w=8u l=8u                        ; 0.1 pF, matches vfp's gates

* entry: floating gates and sinks off together, as pd passes an NMOS threshold
* The bias lines collapse as pd rises. If the floating gates are still biased then, the branch current
* drains away through the pair and lifts yn or pulls yp down, which drives out; if the sinks outlive the
* cascodes, they pull xa to vss at once and the step reaches out through Cc. px_b is an inverter of pd
* with a weak pull-up, so it trips near the NMOS threshold, before power_down's clamps conduct much.
xx1p   x1   pd   vdda vdda sg13_hv_pmos w=0.3u l=4u       ; weak two-high pull-up against a strong pull-down: the trip point sits low
xx2p   px_b pd   x1   vdda sg13_hv_pmos w=0.3u l=4u
xx2n   px_b pd   x2   vss  sg13_hv_nmos w=6u l=0.5u
xx1n   x2   pd   vss  vss  sg13_hv_nmos w=6u l=0.5u
xy1p   y1   px_b vdda vdda sg13_hv_pmos w=2u l=0.5u        ; drives the sinks' clamp
xy2p   px   px_b y1   vdda sg13_hv_pmos w=2u l=0.5u
xy2n   px   px_b y2   vss  sg13_hv_nmos w=1u l=0.5u
xy1n   y2   px_b vss  vss  sg13_hv_nmos w=1u l=0.5u
xcfn   vfn  px   vss  vss  sg13_hv_nmos w=1u l=0.5u        ; xmfn off
xcfp   vfp  px_b vdda vdda sg13_hv_pmos w=1u l=0.5u        ; xmfp off
xcvn   vbn  px   vss  vss  sg13_hv_nmos w=20u l=0.5u ng=2  ; sinks off ahead of the cascodes

.ends fc_ab_stage
