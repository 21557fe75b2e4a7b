* bias: constant-gm beta multiplier with start-up and power-down switches
.subckt bias vdda vss pd pd_b vbp vbpc vbnc vbn

* beta multiplier, K = 4
xmp1  na  na  vdda vdda sg13_hv_pmos w=66.8u l=2u ng=8  ; unit device, 10 uA at the input pair's 0.15 uA/um
xmp2a nb  na  sr   sr   sg13_hv_pmos w=66.8u l=2u ng=8  ; K device 1 of 4, well on its source like the pair
xmp2b nb  na  sr   sr   sg13_hv_pmos w=66.8u l=2u ng=8  ; K device 2 of 4
xmp2c nb  na  sr   sr   sg13_hv_pmos w=66.8u l=2u ng=8  ; K device 3 of 4
xmp2d nb  na  sr   sr   sg13_hv_pmos w=66.8u l=2u ng=8  ; K device 4 of 4
xr1   vdda sr  vss rppd w=2u l=17.8u b=3                ; 10.15 kOhm sets Iref 10 uA at tt; 2 um wide for matching
xmn3  vbn vbn  vss vss  sg13_hv_nmos w=20u l=4u ng=2    ; unit sink as a diode: vbn
xmn4  d4  vbn  vss vss  sg13_hv_nmos w=20u l=4u ng=2    ; 1:1 mirror forces I(mp1) = I(mp2)
xsw1  na  pd_b d4  vss  sg13_hv_nmos w=1u l=1u          ; series switch, W/L 1 for little off current; a cascode on mn4
xsw2  nb  pd_b vbn vss  sg13_hv_nmos w=1u l=1u          ; series switch between the K device and the clamped vbn
xmca  na  pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u       ; na to vdda in power-down: zero-current state

* vbp: unit source as a diode, behind a filter that a bypass shorts once the line is up
xmnb  d5  vbn  vss vss  sg13_hv_nmos w=20u l=4u ng=2    ; unit sink, 10 uA
xsw3  vbpd pd_b d5 vss  sg13_hv_nmos w=1u l=1u          ; series switch
xmpb  vbpd vbpd vdda vdda sg13_hv_pmos w=40u l=4u ng=4  ; unit source: vdda - Vsg(10 uA), ~0.92 V at tt
xrf   vbpd vbp  vss rppd w=0.5u l=19u b=31              ; ~320 kOhm, 32 segments of 19 um

* vbp soft start
* On wake-up a pull-down of up to 40 uA takes vbp from vdda to the load's threshold through xpp, a follower
* whose gate k sits two diodes under vdda, so it lets go by itself where the load carries 1 to 2 %
* of its current. The filter then brings the load up slowly while y climbs to the driver's
* threshold, and once a copy of the unit source reaches 7 % of its current the bypass shorts the
* filter and the diode settles the line. xka is short so k falls fast on wake-up; a long replica
* held the pull-down back 1.7 us at ss_cold.
xka   ka   ka   vdda vdda sg13_hv_pmos w=2.5u l=1u      ; diode at 3 % of the unit source's density
xkb   k    k    ka   vdda sg13_hv_pmos w=2u l=1u        ; twin of the follower at a quarter of its width
xkn   k    vbn  kw   vss  sg13_hv_nmos w=0.3u l=8u      ; 0.075 uA
xkw   kw   pd_b vss  vss  sg13_hv_nmos w=1u l=0.5u      ; series switch: two off devices under the stack in power-down
xkh   k    pd_b vdda vdda sg13_hv_pmos w=0.5u l=0.5u    ; holds k at vdda in power-down, where it would float
xpp   pf1  k    vbp  vdda sg13_hv_pmos w=8u l=1u        ; follower pull-down
xps   pf1  pd_b pf2  vss  sg13_hv_nmos w=4u l=0.5u      ; series switch
xpi   pf2  vbn  vss  vss  sg13_hv_nmos w=40u l=2u ng=4  ; about 40 uA: limits the pull-down while the multiplier starts
xsds  sd   pd   vdda vdda sg13_hv_pmos w=4u l=0.5u      ; series switch: two off devices over bz in power-down
xsd2  bz   vbp  sd   vdda sg13_hv_pmos w=10u l=4u       ; quarter unit source: bypass detector
xsk2  bz   vbn  vss  vss  sg13_hv_nmos w=0.35u l=4u     ; 0.18 uA: bz trips at 7 %
xsr2  bz   pd   vss  vss  sg13_hv_nmos w=1u l=0.5u      ; holds bz low in power-down
xbp   bb   bz   vdda vdda sg13_hv_pmos w=1u l=0.5u      ; bb = not bz
xbn2  bb   bz   bn   vss  sg13_hv_nmos w=1u l=0.5u      ; two-high
xbn1  bn   bz   vss  vss  sg13_hv_nmos w=1u l=0.5u
xmbb  vbpd bb   vbp  vdda sg13_hv_pmos w=4u l=0.5u      ; filter bypass

* vbpc: self-cascode replica of the unit source under its cascode
xmpr  pt  vbpc vdda vdda sg13_hv_pmos w=9u l=4u         ; triode part, l=4u like the unit source: Vsd = |Vdsat| + 0.1 V
xmpc  vbpc vbpc pt  vdda sg13_hv_pmos w=20u l=1u ng=2   ; cascode density 20u/1u per 10 uA, bulk vdda as in the core
xsw4  vbpc pd_b d6 vss  sg13_hv_nmos w=1u l=1u          ; series switch
xmnc  d6  vbn  vss vss  sg13_hv_nmos w=20u l=4u ng=2    ; unit sink, 10 uA

* vbnc: self-cascode replica of the unit sink under its cascode
* Fed from a copy of the unit device on na, so vbnc is up as soon as the multiplier runs: a feed from
* vbp came up last on wake-up, and stage 1 had no cascodes while the load current rose.
xsw5  s7  pd   vdda vdda sg13_hv_pmos w=8u l=0.5u       ; series switch in the source, W/L 16: ~6 mV drop
xmps  vbnc na  s7   s7   sg13_hv_pmos w=66.8u l=2u ng=8 ; copy of the unit device, 10 uA; well on s7, behind the off switch in power-down
xmnt  vbnc vbnc nt  vss  sg13_hv_nmos w=10u l=1u        ; cascode density 10u/1u per 10 uA, bulk vss as in the core
xmnr  nt  vbnc vss  vss  sg13_hv_nmos w=3.2u l=4u       ; triode part, l=4u like the sink: Vds = Vdsat + 0.1 V

* start-up: st high while vbn is low pulls na down
xms1  s1  pd   vdda vdda sg13_hv_pmos w=0.3u l=10u      ; weak pull-up of st, two-high: 1.5 uA at tt, off in power-down
xms2  st  pd   s1   vdda sg13_hv_pmos w=0.3u l=10u
xmsd  st  vbn  vss  vss  sg13_hv_nmos w=6u l=1u         ; detector: with vbn up it holds st under 25 mV
xmsn  st  pd   vss  vss  sg13_hv_nmos w=0.5u l=0.5u     ; holds st low in power-down
xmsu  na  st   su   vss  sg13_hv_nmos w=1u l=1u         ; kick: pulls na down, mp1 and mp2 conduct
xsw6  su  pd_b vss  vss  sg13_hv_nmos w=1u l=1u         ; series switch of the kick path

.ends bias
