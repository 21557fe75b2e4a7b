* startup: supply ramp and power-down release of the start-up benches
* tramp > 0 ramps VDDA from 0 V with run high. tramp = 0 ramps VDDA in 1 us with run low and
* releases power-down at 30 us, after the clamps held the bias at zero current.
.param tramp=0
.param tref={tramp > 0 ? 0.9 * tramp : 30u}
.param tend={tramp > 0 ? tramp + 30u : 60u}

* supplies and run
vdda vdda 0 pwl(0 0 {tramp > 0 ? tramp : 1u} {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vrun runs 0 pwl(0 {tramp > 0 ? vddl : 0} 30u {tramp > 0 ? vddl : 0} 30.001u {vddl})
rrun runs run 1k

* times as node voltages for the control section
vptend ptend 0 {tend}
vptavg ptavg 0 {tend - 2u}
vptref ptref 0 {tref}
