* wakeup: the whole circuit waking from power-down. The sequencer wake_seq is cosimulated (d_cosim,
* Icarus) on VDDL; its run passes a dac_bridge with 1 ns edges into the kit's sg13g2_buf_1 on VDDL, then
* into liege_buffer's run pin. A 4 MHz bench clock, EN and rst_n come from sources with 1 ns edges through
* 100 Ohm. The macro stands in power-down at a steady VDDA with the input at 0.5 V through 1 kOhm and the
* load 20 pF || 20 kOhm to VDDA/2, so out parks at VDDA/2 (DR-4). EN rises at 10.010 us, 10 ns after a
* clock edge (the synchroniser's longest wait short of a setup miss).
* Prints ready_us (EN to READY), and err_mv = |out at READY - out 20 us after READY| (EN held), which
* carries 1e3 mV more unless out moved at least 0.5 V from its power-down level (moved_v) and ends within
* 3 mV of the input (final_err_mv): a buffer that never woke fails ready_error. Once out has settled the
* transient solution stands still, so err_mv can read 0: its resolution is the simulator's, reltol 1e-4 of
* 0.5 V, 0.05 mV.
.include ../spice/liege_buffer.spice
.param vin=0.5 cload=20p

vdda vdda 0 pwl(0 0 1u {vdd})
vss vss 0 0
vddl vddl 0 {vddl}
vmid mid 0 {vdd/2}
vin ins 0 {vin}
rin ins inp 1k

xdut vdda vddl vss inp out out run liege_buffer
cl out mid {cload}
rl out mid 20k

* bench stimuli for the sequencer, 1 ns edges through 100 Ohm
vclk clk_s 0 pulse(0 {vddl} 0 1n 1n 124n 250n)
rclk clk_s clk_a 100
ven en_s 0 pwl(0 0 10.010u 0 10.011u {vddl})
ren en_s en_a 100
vrst rst_s 0 pwl(0 0 0.300u 0 0.301u {vddl})
rrst rst_s rst_a 100
ain [rst_a en_a clk_a] [rst_d en_d clk_d] a2d
.model a2d adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n)

* the sequencer: i = {rst_n, en, clk}, o = {ready, run} (rtl/wake_seq_cosim.sv, built by make)
aseq [rst_d en_d clk_d] [ready_d run_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq_cosim.vvp"]

* run to the macro through a bridge with real edges and the kit's buffer on VDDL; READY to the bench
aout [run_d ready_d] [run_b ready_a] d2a
.model d2a dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)
xbuf run run_b vddl vss sg13g2_buf_1
xwr run vss cparasitic c=20f

.csparam vhalf={vddl/2}
.save v(en_a) v(ready_a) v(run) v(out) v(inp)
.control
tran 5n 40u 0 10n
meas tran t_en when v(en_a)=$&vhalf rise=1
meas tran t_ready when v(ready_a)=$&vhalf rise=1
let ready_us = (t_ready - t_en) * 1e6
let t_final = t_ready + 19.9u
meas tran v_pd find v(out) at=9.9u
meas tran v_ready find v(out) when v(ready_a)=$&vhalf rise=1
meas tran v_final find v(out) at=$&t_final
meas tran v_in find v(inp) at=$&t_final
meas tran out_max max v(out) from=$&t_en to=$&t_final
meas tran out_min min v(out) from=$&t_en to=$&t_final
let moved_v = abs(v_final - v_pd)
let final_err_mv = abs(v_final - v_in) * 1000
let err_mv = abs(v_ready - v_final) * 1000 + 1e3 * (moved_v lt 0.5) + 1e3 * (final_err_mv gt 3)
let span_hi = max(v_pd, v_final)
let span_lo = min(v_pd, v_final)
let wake_glitch_mv = max(max(out_max - span_hi, span_lo - out_min), 0) * 1000
print ready_us moved_v final_err_mv err_mv wake_glitch_mv
.endc
.end
