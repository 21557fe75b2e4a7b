* lines: a copy of each bias line's unit device on a copy of the line, its current through an ammeter
* The copies load nothing and drain into mid, a fixed node at VDDA/2.
.subckt lines vdda vss mid vbp vbpc vbnc vbn

* copies of the lines
ebp gbp 0 vbp 0 1
ebpc gbpc 0 vbpc 0 1
ebnc gbnc 0 vbnc 0 1
ebn gbn 0 vbn 0 1

* vbp: unit source
vip vdda sp 0
xsp mid gbp sp sp sg13_hv_pmos w=40u l=4u ng=4

* vbpc: the self-cascode replica's two devices
vipc vdda spc 0
xspr tpc gbpc spc spc sg13_hv_pmos w=9u l=4u
xspc mid gbpc tpc spc sg13_hv_pmos w=20u l=1u ng=2

* vbnc: the self-cascode replica's two devices
vinc snc vss 0
xsnr tnc gbnc snc vss sg13_hv_nmos w=3.2u l=4u
xsnt mid gbnc tnc vss sg13_hv_nmos w=10u l=1u

* vbn: unit sink
vin sn vss 0
xsn mid gbn sn vss sg13_hv_nmos w=20u l=4u ng=2
.ends lines
