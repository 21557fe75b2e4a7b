* wakeup: READY time, output error at READY and output excursion on wake-up, sequencer cosimulated
.include dut.inc
.include lines.inc
.param vin=0.5 cload=20p

* supplies, input and load
* The input sits at 0.5 V by default, away from the VDDA/2 where the load parks out, so a dead
* buffer can't read as settled.
vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vmid mid 0 {vdd/2}
vin ins 0 {vin}
rin ins inp 1k

.if (ab == 1)
xdut vdda vddl vss inp out out run liege_buffer_ab
.else
xdut vdda vddl vss inp out out run liege_buffer
.endif
cl out mid {cload}
rl out mid {rload}

* sequencer stimuli, 1 ns edges through 100 Ohm
* EN rises 10 ns after a clock edge, the synchroniser's longest wait short of a setup miss.
vclk clk_s 0 pulse(0 {vddl} 0 1n 1n 124n 250n)
rclk clk_s clk_a 100
ven en_s 0 pwl(0 0 10.010u 0 10.011u {vddl})
ren en_s en_a 100
vrst rst_s 0 pwl(0 0 0.300u 0 0.301u {vddl})
rrst rst_s rst_a 100
ain [rst_a en_a clk_a] [rst_d en_d clk_d] a2d
.model a2d adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n)

* sequencer, i = {rst_n, en, clk}, o = {ready, run}
aseq [rst_d en_d clk_d] [ready_d run_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq_cosim.vvp"]

* run through the kit's buffer on VDDL
aout [run_d ready_d] [run_b ready_a] d2a
.model d2a dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)
xbuf run run_b vddl vss sg13g2_buf_1
xwr run vss cparasitic c=20f

* every bias line read by a copy of its unit device
xsen vdda vss mid xdut.vbp xdut.vbpc xdut.vbnc xdut.vbn lines

.csparam vhalf={vddl/2}
.save v(en_a) v(ready_a) v(run) v(out) v(inp) i(v.xsen.vip) i(v.xsen.vipc) i(v.xsen.vinc) i(v.xsen.vin)
.control
tran 5n 40u 0 10n

* READY time and error
* final is out 20 us after READY. err_mv carries 1e3 more unless out moved 0.5 V from its
* power-down level and ends within 3 mV of the input, so a buffer that never woke fails.
meas tran t_en when v(en_a)=$&vhalf rise=1
meas tran t_ready when v(ready_a)=$&vhalf rise=1
let ready_us = (t_ready - t_en) * 1e6
let t_final = t_ready + 19.9u
meas tran v_pd find v(out) at=9.9u
meas tran v_ready find v(out) when v(ready_a)=$&vhalf rise=1
meas tran v_final find v(out) at=$&t_final
meas tran v_in find v(inp) at=$&t_final
let moved_v = abs(v_final - v_pd)
let final_err_mv = abs(v_final - v_in) * 1000
let err_mv = abs(v_ready - v_final) * 1000 + 1e3 * (moved_v lt 0.5) + 1e3 * (final_err_mv gt 3)

* excursion beyond the span from the power-down level to the final value
meas tran out_max max v(out) from=$&t_en to=$&t_final
meas tran out_min min v(out) from=$&t_en to=$&t_final
let span_hi = max(v_pd, v_final)
let span_lo = min(v_pd, v_final)
let wake_glitch_mv = max(max(out_max - span_hi, span_lo - out_min), 0) * 1000

* each bias line's current at READY, from its final value
meas tran ip_ready find i(v.xsen.vip) when v(ready_a)=$&vhalf rise=1
meas tran ipc_ready find i(v.xsen.vipc) when v(ready_a)=$&vhalf rise=1
meas tran inc_ready find i(v.xsen.vinc) when v(ready_a)=$&vhalf rise=1
meas tran in_ready find i(v.xsen.vin) when v(ready_a)=$&vhalf rise=1
meas tran ip_final find i(v.xsen.vip) at=$&t_final
meas tran ipc_final find i(v.xsen.vipc) at=$&t_final
meas tran inc_final find i(v.xsen.vinc) at=$&t_final
meas tran in_final find i(v.xsen.vin) at=$&t_final
let ip_err = abs(ip_ready / ip_final - 1)
let ipc_err = abs(ipc_ready / ipc_final - 1)
let inc_err = abs(inc_ready / inc_final - 1)
let in_err = abs(in_ready / in_final - 1)
let line_err_pct = 100 * max(max(ip_err, ipc_err), max(inc_err, in_err))

print ready_us moved_v final_err_mv err_mv wake_glitch_mv line_err_pct

* waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt v(en_a) v(run) v(ready_a) v(out) v(inp)
.endc
.end
