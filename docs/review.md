# Review table

The design review of the plan (findings DR-1 to DR-13) and the cases of the second review, each with the
test or run that shows it closed, or why it is open. "CI" means `signoff run signoff/liege_buffer.toml`
as `make test` runs it, at the five locked corners; "hand deck" means a plain ngspice deck in the block's
own run folder while it was designed (not committed). Figures are on the schematic with estimated wire
loads; the core is not drawn yet.

| finding | what shows it | state |
|---|---|---|
| DR-1 underdamped second pole pair | `make pz` (tools/pz_fit.py on the loop sweeps at tt): wn 49.5, 34.7, 19.7 MHz at 2, 5, 20 pF, at least 4.1 times the unity-gain frequency; zeta 0.39, 0.34, 0.47 against the 0.5 budget. The 10 mV step at 2 pF, row small_step_overshoot (CI, every corner; 0.17 % at tt) | open: zeta under budget after three recorded attempts (docs/failures.md); the step and every margin pass; pending dr1_zeta; the gain margin at ff_cold, 20 pF, is 9.55 dB against the 10 dB budget (pending gm_budget) |
| DR-2 least damped load between the rows' loads | locked row phase_margin at 2, 5 and 20 pF, every corner (CI) | closed by the row |
| DR-3 wrong crossing, railed stage, lost gate load | benches/loop.sp keeps DC closed (series AC source at inn, which keeps inn's own gate load on out) and sweeps to 1 GHz; tools/loop_margin.py reads every 0 dB crossing, refuses a run with out more than 50 mV from VDDA/2, prints gain margin; tests/test_loop_margin.py: a network with a second crossing reads < 55 deg, a two-pole network its textbook margin within 1 deg, a three-pole network its gain and phase margins, sign and file faults fail | closed |
| DR-4 wake-up rows pass a buffer that never wakes | benches/wakeup.sp: input 0.5 V, final 20 us after READY, err_mv fails unless out moved >= 0.5 V and ends within 3 mV of the input; planted fault ls_pulldown_open (a level-shifter pull-down open) fails ready_error (CI faults check; at tt err_mv 2000 while ready_us still reads 8.49) | closed |
| DR-5 power-down undefined without VDDL | keepers in level_shift; powerdown with vddl_on = 0 at every corner (CI: the 1 us VDDA ramp with VDDL at 0 ends in power-down, idd within the row); 100 us ramps and VDDL dropped while running: hand decks at seven corners, all end with pd = VDDA | closed; the 100 us ramp and the VDDL drop are hand decks only |
| DR-6 level shifter at slow cold, high VDDA, low VDDL | wakeup at 2.5 V and 3.6 V at every corner (CI), ss_cold at 3.6 V with VDDL 1.08 V among them; hand deck at ss and sf, -40 C, 3.6 V / 1.08 V: pull-down over pull-up current 3.40 and 3.61, and the latch still flips with its pull-ups doubled | closed |
| DR-7 start-up from the clamped state | row startup_current and startup_time at tramp = 0 (power-down released at a steady supply), every corner (CI); planted fault startup_kick_cut fails startup_current (CI faults check) | closed |
| DR-8 headroom under y, gain at ff_hot | follow prints the least Vds of the output-side sink (v(xa)) and cascode over the input range (CI, every corner); hand deck margins Vds - Vdsat of 73 to 149 mV (sink) and >= 160 mV (cascode); dc_gain at ff_hot (CI) | closed; the Vds - Vdsat margin itself is a hand deck figure |
| DR-9 output driven in power-down pushes xa below ground | xa clamp in core; powerdown drives out 0 to VDDA and back with 1 ns and 100 ns edges and fails pd_current unless xa stays within -0.2 V and VDDA + 0.2 V (CI, every corner) | closed |
| DR-10 GBW tracks 1/R only with a matched unit device | PMOS unit device at the pair's density in bias; hand deck: gm R of the unit 1.129 to 1.167 over the five corners; ugf at the ss corners and ugf R Cc across corners in docs/design.md (CI) | closed, figures in docs/design.md |
| DR-11 single off devices across VDDA | series switches in bias, stacked level-shifter pull-downs, per-path count in docs/design.md; pd_current at ff_hot 3.6 V (CI) | closed |
| DR-12 noise against headroom | binding rows kept; per-device shares at 10 kHz in docs/design.md; stretch row noise printed unmet (55.1 nV/rtHz at tt) | open as a stretch row, pending noise_stretch |
| DR-13 the load must be a mirror | PMOS low-voltage cascode mirror, input on the inn side (fc_stage); ugf 4.79 MHz at 20 pF (signoff sim loop at tt) against gm1/(2 pi Cc) = 5.00 MHz, within 10 % | closed |

## Second review of the plan

| case | what shows it | state |
|---|---|---|
| 1. No row fails when the powered-down output is not high-impedance | The datasheet limit of output leakage in power-down is 1 uA at every corner. benches/powerdown.sp enters power-down from running, holds out at 0, VDDA/2 and VDDA, and prints leak_na; idd_na carries 1e6 nA more when the leakage passes 1 uA, so pd_current fails; the project's own row pd_out_leakage holds leak_na to 1 uA (CI, every corner). Planted fault y_clamp_to_out (the y clamp's source on out: out a diode to vss in power-down while the VDDA current stays at 0.25 nA) fails pd_current: leak_na 9.9e6 nA at tt. A y left floating alone, as the case supposed, was run too (hand copy, ff_hot): y drifts low and the leakage stayed at 57 nA, so this design needs the slip above to show the case. | fixed |
