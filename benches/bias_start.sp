* bias_start: start-up time of the bias, the last of its four lines, from a VDDA ramp or from power-down
.include dut.inc
.include lines.inc
.include startup.inc

.control
print vbp_us vbpc_us vbnc_us vbn_us start_us
.endc
.end
