* devices outside the kit's hv range
.subckt out_of_range a b vss vdda
xwide a b vss vss sg13_hv_nmos w=66.7u l=2u ng=4
xlong a b vdda vdda sg13_hv_pmos w=0.3u l=60u
xok   a b vss vss sg13_hv_nmos w=10u l=0.45u
xnarrow a b vss vss sg13_hv_nmos w=0.15u
+ l=1u
.ends out_of_range
