* startup: bias start-up time on every line and reference current, from a VDDA ramp or from power-down
.include dut.inc
.include lines.inc
.include startup.inc

.control
let iref_ua = abs(in_fin) * 1e6
print vbp_us vbpc_us vbnc_us vbn_us start_us iref_ua
.endc
.end
