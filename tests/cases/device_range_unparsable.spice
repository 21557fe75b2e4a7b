* an instance whose width is an expression
.subckt unparsable a b vss
xn1 a b vss vss sg13_hv_nmos w={wunit} l=1u
.ends unparsable
