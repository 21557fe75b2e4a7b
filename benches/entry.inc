* entry: supplies and run of the power-down benches
* With vddl_on = 0 VDDL and run stay at 0 V and the level shifter's keepers alone hold power-down.
* run rises at 2 us, once VDDA is up, with a 1 ns edge as from the sequencer's buffer, and falls at 20 us.
.param von={vddl_on * vddl}
vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {von}
vrun runs 0 pwl(0 0 2u 0 2.001u {von} 20u {von} 20.001u 0)
rrun runs run 1k
