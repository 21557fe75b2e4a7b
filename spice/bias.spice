* bias: constant-gm beta multiplier (K = 4) on a kit rppd, liege-buffer.
* Unit device: sg13_hv_pmos l=2u at 0.15 uA/um, the first stage's input pair density
* (w=100u per side at 15 uA), so gm of the pair = 1.5 gm_unit tracks 1/R (DR-10).
* Iref = 10 uA at tt 3.3 V 27 C. Budget 50 uA: core 2 x 10, vbp 10, vbpc 10, vbnc 10,
* start-up detector 0.5 (architecture.md).
* Lines (CONTRACT.md): vbn = gate of a unit sink w=20u l=4u at 10 uA; vbp = gate of a unit
* source w=40u l=4u at 10 uA; vbnc, vbpc from replicas that put the unit sink/source at about
* Vdsat + 0.1 V under a cascode of density w=10u l=1u (NMOS) / w=20u l=1u (PMOS) per 10 uA.
* Power-down (pd = vdda, pd_b = 0): series switches open every branch, na is pulled to vdda,
* the start-up is cut; power_down clamps the four lines. No VDDA-VSS path holds fewer than
* two off devices (DR-11).
.subckt bias vdda vss pd pd_b vbp vbpc vbnc vbn

*** beta multiplier core: gm_unit = f/R, f = 1 (strong inversion) .. ln 4 (weak); 1.15 in circuit at tt
xmp1  na  na  vdda vdda sg13_hv_pmos w=66.7u l=2u ng=4  ; unit: 10 uA / 66.7 um = 0.15 uA/um at l=2u, pair density
xmp2a nb  na  sr   sr   sg13_hv_pmos w=66.7u l=2u ng=4  ; K device 1/4: repeat the unit, well tied to source like the pair
xmp2b nb  na  sr   sr   sg13_hv_pmos w=66.7u l=2u ng=4  ; K device 2/4
xmp2c nb  na  sr   sr   sg13_hv_pmos w=66.7u l=2u ng=4  ; K device 3/4
xmp2d nb  na  sr   sr   sg13_hv_pmos w=66.7u l=2u ng=4  ; K device 4/4
xr1   vdda sr  vss rppd w=2u l=17.8u b=3 ; R = 10.15 kOhm at tt: (Vsg(10u) - Vsg(2.5u))/10u = 9.9k by hand, tuned in circuit to Iref 10 uA; 2 um wide for matching
xmn3  vbn vbn  vss vss  sg13_hv_nmos w=20u l=4u ng=2    ; NMOS mirror input = the contract's unit sink: makes vbn
xmn4  d4  vbn  vss vss  sg13_hv_nmos w=20u l=4u ng=2    ; 1:1 mirror forces I(mp1) = I(mp2)
xsw1  na  pd_b d4  vss  sg13_hv_nmos w=1u l=1u          ; series switch, W/L = 1 for low off current; sits as a cascode on mn4
xsw2  nb  pd_b vbn vss  sg13_hv_nmos w=1u l=1u          ; series switch between the K device and the clamped vbn line
xmca  na  pd_b vdda vdda sg13_hv_pmos w=1u l=0.5u       ; pulls na to vdda in power-down: mp1, mp2 off (zero-current state)

*** vbp: unit source as a diode, fed by a unit sink
xmnb  d5  vbn  vss vss  sg13_hv_nmos w=20u l=4u ng=2    ; unit sink: 10 uA
xsw3  vbp pd_b d5  vss  sg13_hv_nmos w=1u l=1u          ; series switch
xmpb  vbp vbp  vdda vdda sg13_hv_pmos w=40u l=4u ng=4   ; contract unit source: vbp = vdda - Vsg(10 uA) ~ vdda - 0.92 V

*** vbpc: self-cascode replica of the PMOS unit source under its cascode
xmpr  pt  vbpc vdda vdda sg13_hv_pmos w=9u l=4u ; triode self-cascode: l=4u like the unit source, W sets its Vsd = |Vdsat| + 0.1 V (0.31 V at tt)
xmpc  vbpc vbpc pt  vdda sg13_hv_pmos w=20u l=1u ng=2   ; cascode density w=20u l=1u per 10 uA, bulk vdda as in the core
xsw4  vbpc pd_b d6 vss  sg13_hv_nmos w=1u l=1u          ; series switch
xmnc  d6  vbn  vss vss  sg13_hv_nmos w=20u l=4u ng=2    ; unit sink: 10 uA

*** vbnc: self-cascode replica of the NMOS unit sink under its cascode (DR-8)
xsw5  s7  pd   vdda vdda sg13_hv_pmos w=8u l=0.5u       ; series switch in the source: W/L 16 keeps its drop ~6 mV
xmps  vbnc vbp s7   s7   sg13_hv_pmos w=40u l=4u ng=4   ; unit source: 10 uA; own well on s7: no body effect from the switch drop,
*                                                         and its drain junction sits behind the off switch in power-down
xmnt  vbnc vbnc nt  vss  sg13_hv_nmos w=10u l=1u        ; cascode density w=10u l=1u per 10 uA, bulk vss as in the core
xmnr  nt  vbnc vss  vss  sg13_hv_nmos w=3.2u l=4u ; triode self-cascode: l=4u like the sink, W sets the sink Vds = Vdsat + 0.1 V (0.30 V at tt)

*** start-up (DR-7): st high while vbn is low pulls na down; off once vbn is up and in power-down
xms1  sp  pd   vdda vdda sg13_hv_pmos w=0.3u l=30u      ; weak pull-up of st, 0.5 uA while running (tt), off in pd
xms2  st  pd   sp   vdda sg13_hv_pmos w=0.3u l=30u      ; second off device of that path in pd
xmsd  st  vbn  vss  vss  sg13_hv_nmos w=2u l=1u         ; detector: vbn up sinks ~4 uA >> pull-up, st low
xmsn  st  pd   vss  vss  sg13_hv_nmos w=0.5u l=0.5u     ; holds st low in power-down
xmsu  na  st   su   vss  sg13_hv_nmos w=1u l=1u         ; start-up kick: pulls na down, mp1/mp2 conduct
xsw6  su  pd_b vss  vss  sg13_hv_nmos w=1u l=1u         ; series switch of the kick path

*** estimated wire loads of the long bias lines
xcw1 vbp  vdda cparasitic c=20f
xcw2 vbpc vdda cparasitic c=20f
xcw3 vbnc vss  cparasitic c=20f
xcw4 vbn  vss  cparasitic c=20f
.ends bias
