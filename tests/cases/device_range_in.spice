* devices at the edges of the kit's hv range
.subckt in_range a b vss vdda
xn1 a b vss vss sg13_hv_nmos w=0.3u l=0.45u
xn2 a b vss vss sg13_hv_nmos w=100u l=10u ng=10
xp1 a b vdda vdda sg13_hv_pmos w=0.3u l=0.4u  ; shortest PMOS
xp2 a b vdda vdda sg13_hv_pmos w=10u
+ l=10u
.ends in_range
