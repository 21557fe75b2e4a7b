Design review
=============

Every finding of a design review of liege-buffer, with the test or run that shows it closed, or why it is
open. DR-1 to DR-13 come from the design review before any circuit, the output-leakage case from its
second round, R-1 to R-10 from the review of the whole buffer at typical, R-11 to R-13 from the
review of the soft start of vbp, its layout and the change that brought them, AB-1 to AB-5 from the
review of the plan beyond the specification (the class-AB variant), ABR-1 to ABR-4 from the review of the
class-AB variant as built, and R-14 to R-18, LN-1, LN-2, MM-1, MM-2 and CL-1 from the reviews of every block
drawn and of the output current limit, low-noise folding and macro-model, all still open. "ab run" is ``signoff run
signoff/liege_buffer_ab.toml`` at commit 6fe3a3a, every block extracted. "CI" is ``make test``, which
runs ``signoff run`` on each configuration in signoff/ at the five locked corners; "sim BENCH at C" is
``signoff sim signoff/liege_buffer.toml BENCH --corner C``, which simulates the extracted blocks (the core
alone before commit 78071b2); "hand deck" is a plain ngspice deck in a run folder of the block's designer,
not committed. Figures without a run named are from CI of commit 2291b4c (doc/design.md), every bench at
each row's corners.

Severity: *high* where a row of the specification or the function fails, or a device can't be built;
*medium* where a design budget is missed or a case no row sees could fail; *low* where the documents or
the benches say less than they should.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - With 15 uA output branches, gmc ~ gm1 and Cy ~ 0.2 pF, the second pole pair has zeta ~ 0.08, so the
       loop gain rises back above 0 dB near wn at 2 and 20 pF.
     - high
     - 45 uA branches, a deliberate Cy of 2.2 pF,
       closed forms beside ngspice pz in doc/design.md. After three attempts that missed it, the zeta
       >= 0.5 budget is met by shorter, wider NMOS cascodes (w=120u l=0.6u, gmc 0.875 mS, 5.1 gm1): zeta
       0.553, 0.543 and 0.686 at 2, 5 and 20 pF at tt (doc/failures.md).
     - ngspice pz on the model's equations of the extracted core at tt, and tools/pz_fit.py on the loop
       sweeps (``make pz``); row small_step_overshoot at 2 pF, every corner (CI).
   * - DR-2
     - zeta is least at CL = Cc ~ 5 pF, between the rows' loads: a follower stable at 2 and 20 pF could ring
       on a 5 pF ADC input.
     - medium
     - The locked phase_margin row runs at 5 pF too.
     - phase_margin at 2, 5 and 20 pF, every corner (CI); 73.2 deg at least at 5 pF.
   * - DR-3
     - ``meas when vdb=0`` reads the first crossing; a loop held open at DC rails its output; breaking at inn
       drops its gate load from out.
     - high
     - The loop stays closed at DC through a 0 V series source at inn that carries the AC, which keeps inn's
       gate on out; tools/loop_margin.py reads every 0 dB crossing, refuses a run with out more than 50 mV
       from mid-supply, and prints the gain margin.
     - tests/test_loop_margin.py (a second crossing reads < 55 deg, a two-pole network its textbook margin
       within 1 deg, sign and file faults fail); every loop run of CI.
   * - DR-4
     - In power-down the load parks out at VDDA/2; with the input there, or final taken as out's own last
       value, a buffer that never wakes reads err_mv = 0.
     - high
     - Input at 0.5 V; final is out 20 us after READY; err_mv carries 1 V more unless out moved 0.5 V from its
       park level and ends within 3 mV of the input.
     - Planted fault ls_pulldown_open (a level-shifter pull-down open) fails ready_error (CI faults check).
   * - DR-5
     - With VDDL absent the latch resolves at random: the buffer may wake and drive the pin.
     - high
     - An always-on weak pull-up on the latch output leaves power-down as its one state without VDDL, and an
       NMOS gated by that output drives the other side low; neither fights the latch while running.
     - Row pd_current with vddl_on = 0 at every corner (CI). Hand decks at the five corners: VDDA ramps
       of 1 us and 100 us with VDDL at 0 keep pd_b at or under 84 mV and end in power-down; VDDL dropped
       while running reaches power-down.
   * - DR-6
     - At slow, cold, VDDA 3.6 V and VDDL 1.08 V the level shifter's HV NMOS has ~0.2 V of overdrive against
       a latch PMOS at 3.6 V, a case the locked corners do not pair.
     - high
     - Long weak latch PMOS against stacked pull-downs; the wake-up rows run at 2.5 and 3.6 V at every corner.
     - ready_time at ss_cold and 3.6 V (CI); wakeup at the crossings ss_cold_3v6 and sf_cold_3v6
       (doc/crossings.md).
   * - DR-7
     - Start-up was only shown from a supply ramp; every wake-up starts from the clamps holding the loop at
       zero current.
     - high
     - The start-up rows also release power-down at a steady supply (tramp = 0).
     - startup_time and startup_current at tramp = 0 (CI); planted fault startup_kick_cut fails
       startup_current (CI faults check).
   * - DR-8
     - y sits at the driver's Vgs; at ff_hot the constant-gm currents leave no headroom under it and cut the
       gain to 63 to 74 dB.
     - high
     - 90 dB and more at tt, vbnc from a replica of the sink, y at the driver's Vgs of 0.85 V.
     - follow prints the least Vds of the output-side sink and cascode over the input range at every corner
       (CI); dc_gain at ss_hot, 96.2 dB.
   * - DR-9
     - An output driven 0 to VDDA in power-down pushes xa to about -3 V through Cc.
     - high
     - xa clamped to vss in power-down beside the clamp of y (W/L 355).
     - powerdown drives out 0 to VDDA and back with 1 ns and 100 ns edges and fails pd_current unless xa stays
       within -0.2 V and VDDA + 0.2 V (CI, every corner).
   * - DR-10
     - gm1 tracks 1/R only with a unit device like the pair; an NMOS unit leaves GBW at 2.9 to 3.35 MHz at
       ss_cold.
     - high
     - A PMOS unit device at the pair's density.
     - ugf >= 3.5 MHz at both slow corners (3.76 MHz at least) and ugf R Cc within +/-5 % over the corners
       (-2.6 to 0 %; table in doc/design.md).
   * - DR-11
     - Gate clamps alone leave single off devices across VDDA, whose leakage grows 300 to 700 times to 125 C.
     - high
     - Series switches open every bias branch, the level shifter and the pd drivers are two-high stacks, and
       doc/design.md counts the off devices of every path: two or more each. 12.9 nA at ff_hot.
     - pd_current at ff_hot and 3.6 V (CI); the per-path count in doc/design.md.
   * - DR-12
     - The noise stretch target competes with the headroom and damping fixes.
     - medium
     - The binding rows win. The stretch row prints unmet with the per-device shares in doc/design.md; three
       recorded attempts reached 22.4 to 22.8 nV/rtHz but each broke another row or budget
       (doc/failures.md), so it stays in signoff/pending as noise_stretch.
     - Row noise at tt (CI).
   * - DR-13
     - With both PMOS tops biased from vbp, only half of gm1 reaches y (GBW ~ 2.4 MHz).
     - high
     - A PMOS low-voltage cascode mirror, input on the inn side.
     - ugf 4.73 MHz at tt against gm1/(2 pi Cc) = 5.04 MHz, within 10 % (doc/design.md).
   * - Leakage
     - No row fails when the powered-down output is not high-impedance.
     - high
     - Output leakage limit of 1 uA at every corner; powerdown holds out at 0, VDDA/2 and VDDA after entering
       power-down from running.
     - Row pd_out_leakage (CI); planted fault y_clamp_to_out fails pd_current (CI faults check).
   * - R-1
     - Keepers of 0.15 um and 0.3 um width and 60 to 120 um length, start-up pull-ups of 30 um length and unit
       devices of 16.7 um fingers lie outside the kit's hv range.
     - high
     - The long devices became two-high stacks of 0.3u/10u, the multiplier's unit device 8 fingers of
       8.35 um, and the keeper of the low side an NMOS gated by the latch output, which keeps the rest state
       (DR-5) and two off devices a path (DR-11).
     - tests/test_device_range.py reads the limits from the kit's tech file and fails any sg13_hv instance of
       spice/ outside them.
   * - R-2
     - The whole macro's operating point needed ngspice's transient fallback in some benches, and failed in
       some at the low end of the input range.
     - medium
     - Cause in the circuit: the level shifter's keeper fought the latch while running, so a weakly held line
       sagged under gmin stepping and took the bias into its zero-current state. Keepers that fight nothing
       while running, and every pd line driven from the hard-held latch side. No option was loosened.
     - No run.log of CI (248 runs at the locked corners) holds ngspice's "transient op started", the
       transient fallback; hand decks of the running follower at 0.3 V, VDDA/2 and VDDA - 1.3 V at
       the five corners and at sf and fs at 3.6 V, -40 C converge by gmin stepping.
   * - R-3
     - At wake-up out overshoots its final value by about 0.5 V (ss_cold, input 1.2 V).
     - medium
     - A 200 kOhm rppd between the vbp diode and its line slows the load current's rise, and vbnc is fed from
       the multiplier so the cascodes are up first. What is left (about Cy Vgs/Cc) is the core's and is
       stated in doc/design.md for the datasheet.
     - wakeup prints wake_glitch_mv; project row wake_glitch (at most 250 mV, input at VDDA/2, 2 pF, both
       supplies, every corner): 233 mV at worst (ss_cold, 2.5 V), from 892 to 1014 mV before.
   * - R-4
     - Files leaned on documents outside the project, named a person and the steps of the work.
     - low
     - The facts they needed (unit densities, budgets) are stated once in doc/design.md; the references are
       gone.
     - Read of every file in spice/, benches/, tools/, signoff/ and doc/.
   * - R-5
     - The review table was docs/review.md with no severity column.
     - low
     - This table; one documentation folder, doc/.
     - This file.
   * - R-6
     - 60.2 deg and 9.55 dB at ff_cold, 20 pF on the schematic, before extraction adds capacitance on xa, y
       and mi.
     - medium
     - NMOS cascodes at a lower density and a 200 uA second stage: 64.1 deg and 11.18 dB on the extracted core,
       the least over every corner and load; with the shorter, wider cascodes of DR-1, 62.5 deg and 13.41 dB
       (CI).
     - loop at every corner on the extracted core (CI); row core_pm of signoff/core.toml (CI).
   * - R-7
     - At power-down entry (ss_hot, 2 pF) the y clamp acts before the PMOS load is off, and out jumps 0.76 V
       beyond both its running and its parked level.
     - medium
     - Entry order in power_down: a weak clamp fades the load first, pd clamps y, xa and the NMOS lines 0.5 to
       2.6 us later through a slow pull-up, pd_b follows pd. What is left is xa's step reaching out through
       Cc.
     - powerdown prints entry_glitch_mv with the load connected at entry; project row entry_glitch (at most
       200 mV, input at VDDA/2, 2 pF, both supplies, every corner): 193 mV at worst (tt, 3.6 V), from 210 to
       792 mV before; the review's case (ss_hot, 1.2 V, 2 pF) went from 759 to 69 mV (hand deck, with the
       core before its resize).
   * - R-8
     - No largest load is stated; at ff_cold the phase margin falls about 0.7 deg a pF above 20 pF.
     - medium
     - The largest load that keeps 55 deg at every corner on the extracted core is recorded by ``make loads``
       in doc/loads.md, for the datasheet.
     - ``make loads`` (doc/loads.md names its run).
   * - R-9
     - Power-down released at a steady supply: vbp came within 5 % of its final current 9.6 to 11.6 us after
       run, through the 200 kOhm filter, while READY rises 8.5 us after EN, so the tail and the load ran 10 to
       15 % low at READY. The start-up bench read only vbn.
     - high
     - startup.sp and wakeup.sp read every line (vbp, vbpc, vbnc, vbn) through a copy of its unit device
       (benches/lines.inc). The filter is now 320 kOhm behind a self-limiting follower pull-down and a
       bypass that shorts it at 7 % of the load current, so the line settles in a few microseconds and the
       load still rises slowly while y climbs (doc/design.md). power_down's entry clamp on vbp is twice as
       wide, since the bypass joins the unit sink to the line. Project row ready_lines holds every line
       within 2 % at READY. iref.sp reads Iref on vbn through a sensor.
     - CI of 78071b2, every block drawn: startup_time 3.91 us at worst (ss_cold, tramp 0), ready_lines
       1.5e-5 % at worst, wake_glitch 244.5 mV at worst (ss_hot, 3.6 V), entry_glitch 193.1 mV (tt, 3.6 V),
       bias_start 3.89 us on the bias alone.
   * - R-10
     - At ff_hot, 3.6 V, input 0.3 V, the driver sinks its own current and the load's at vds - vdsat = -30 mV,
       and the loop gain is 83.1 dB against 96.9 dB at mid-supply. No row read the gain away from
       mid-supply.
     - low
     - Project row gain_range_ends holds the loop gain at 0.3 V and VDDA - 1.3 V to 70 dB at every corner. The
       driver keeps its width, because one Vgs sets the room of both the driver and the output cascode. Twice
       the width gains 3.7 dB at 0.3 V and loses 3.2 dB at mid-supply and 3.9 dB at the top (doc/design.md).
       The datasheet states the gain at the range ends.
     - Row gain_range_ends (sim loop at each corner, commit e23c861) gives 83.1 dB at worst (ff_hot, 0.3 V).
       ``make margins`` gives the saturation margins over the range (table in doc/design.md).
   * - R-11
     - The soft start's replica stack (xka, xkb, xkn) and its bypass detector (xsd2 over xsr2) each held a
       single off device across VDDA in power-down, against DR-11.
     - medium
     - A series switch under the stack (xkw, gated by pd_b) and one over the detector (xsds, gated by pd);
       the leakage table of doc/design.md lists the new paths.
     - pd_current at every corner (CI of 78071b2): 12.8 nA at worst (ff_hot, VDDL on).
   * - R-12
     - k floated in power-down, so its level at wake-up came from the capacitive division of the supply ramp,
       and after a long power-down from leakage. The drawn bias set it 0.23 V under the schematic's, and
       wake_glitch rose to 252.5 mV at ss_hot, 3.6 V.
     - high
     - xkh holds k at VDDA in power-down, so the follower pull-down starts from the same state every time;
       the filter went to 320 kOhm for the time that costs (doc/failures.md).
     - wake_glitch at every corner (CI of 78071b2): 244.5 mV at worst (ss_hot, 3.6 V).
   * - R-13
     - startup.sp and bias_start.sp carried the same stimulus, follower and 30 lines of line reading twice,
       so a fix to one could miss the other.
     - low
     - Both include benches/startup.inc, which holds all of it; each deck only prints its figures.
     - startup and bias_start at ss_cold give 3.91452 and 3.88877 us, as in CI of 78071b2 (sim startup at
       ss_cold; ``signoff sim signoff/bias.toml bias_start --corner ss_cold``).
   * - AB-1
     - With yp clamped to VDDA while the diode stacks still carry current, the PMOS translinear loop's
       voltage lands on the floating PMOS, which drives yn up and the NMOS output device on: out falls to
       vss on entry (about 1.65 V at tt, 2 pF || 20 kOhm). After entry the floating PMOS still conducts
       from the clamped yp to the clamped yn, with one off device on the path.
     - high
     - Both stacks are fed from vbp, so eb's clamp fades them with the tail; px_b and px, inverters of pd
       that trip near the NMOS threshold, clamp both floating gates off (and stop the sinks) before the bias
       lines move; yp, yn and xa follow on later lines (pd_b, pdl, ph). Series switches in both floating
       devices' sources, and in each stack's feed and sink, keep two off devices on every VDDA-VSS path
       (doc/design.md's path table). Ordering by capacitance alone, or with the stacks slowed, drove out to
       a rail in the designer's runs (doc/failures.md).
     - ab run: ab_entry_glitch_light 109.9 mV and ab_entry_glitch_heavy 18.7 mV at worst (limit 200 mV),
       ab_pd_current_light and _heavy 9.5 nA at worst (ff_hot, VDDL absent); the fault
       float_gate_wrong_stack is caught by ab_idle_current.
   * - AB-2
     - A second full run of every row for the variant, with four new analog configurations, passes 25 to
       30 minutes of make test before the new rows.
     - medium
     - liege_buffer_ab.toml runs only the rows the output stage changes (loop at both loads, follow range,
       idle current, quiescent and its spread, THD, pd_current, entry and wake glitches, READY); offset,
       noise, supply rejection and start-up run outside CI by ``make ab-rest`` into doc/ab_rest.md; make
       signoff runs the class-A configuration beside the others, and each configuration's time is in the
       README.
     - CI of the landing commit: times in the README.
   * - AB-3
     - With 1 kOhm the second stage's gain falls to about 2, so Cy/A2 adds to Cc and the unity-gain
       frequency with today's gm1 and Cc is 2.8 to 3.1 MHz at ss_hot.
     - medium
     - The variant's own Cc (4.7 pF, gm1/Cc 15 % over the class-A core's) and Cy (1.15 pF, mostly on yp);
       a hand estimate ugf = gm1/(2 pi (Cc + Cy/A2)) and fitted pairs at 2, 5 and 20 pF with both loads in
       doc/design.md. zeta at 2 pF with 20 kOhm is 0.47, under the variant's 0.5 (ABR-1).
     - ab run: ab_ugf 3.56 MHz at worst (ss_hot, 1 kOhm), over the 3.3 MHz target; ab_phase_margin 66.0 deg
       at worst (ff_hot, 20 pF || 20 kOhm); core_ab_pm 66.0 deg (signoff run of core_ab.toml at the same
       commit).
   * - AB-4
     - A capacitor on the PMOS cascode source sa has no clamp: a 1 ns edge on the driven out in power-down
       would lift sa 3.2 V above VDDA and forward-bias its junctions into the well.
     - medium
     - Cc runs from out to xa alone, and sa carries no capacitor; Cy's part on yp goes to VDDA, and yp is
       clamped to VDDA in power-down.
     - ab run: pd_current's check of xa under 1 ns and 100 ns edges on out passes at every corner
       (ab_pd_current_light and _heavy); spice/core_ab.spice has no capacitor on sa.
   * - AB-5
     - At twice a 120 uA output quiescent the macro draws 430 uA, over the specification's 420 uA.
     - medium
     - The stacks and output devices are matched groups of equal fingers drawn side by side; a project row
       holds the output quiescent within 0.5 and 1.7 times its nominal value over 40 fixed seeds at tt, and
       one within 0.5 and 2 times at each corner without mismatch (ABR-2).
     - ab run: ab_out_quiescent_spread 112.4 to 144.0 uA (0.88 to 1.13 times 127.7 uA); ab_quiescent
       321.0 uA at tt; ab_out_quiescent_corners 69.5 uA (ss_cold) to 203.8 uA (ff_hot) in the signoff run
       at commit d682699 (ABR-2).
   * - ABR-1
     - zeta of the second pole pair is 0.47 at 2 pF || 20 kOhm at tt, under the variant's target of 0.5,
       and no list said so: the design notes gave it and moved on.
     - medium
     - None within four attempts (doc/failures.md): Cy, Cc and wider cascodes move it by at most 0.03;
       cascodes at l=0.6u reach 0.53 but take the dc gain with 1 kOhm to 72.3 dB at ss_hot and cost the
       output stage bench the operating point of 2 of its 40 seeds. The target stands unmet in
       signoff/pending (ab_loop_zeta) with its best figure.
     - pz fits of the extracted loop at tt (``signoff sim signoff/liege_buffer_ab.toml loop`` at commit
       0aa43f3, ``tools/pz_fit.py --fmax 2e8``): 0.47 at 121.7 MHz, phase margin 75.4 deg, gain margin
       21.7 dB.
   * - ABR-2
     - The variant's target for the output quiescent at every corner (0.5 to 2 times typical) was judged
       by no row; ss_cold sits at 0.54 times.
     - low
     - Row ab_out_quiescent_corners: out_stage's nominal quiescent at each corner within 63.9 and 255.4 uA.
     - ``signoff run signoff/liege_buffer_ab.toml`` at commit d682699: ab_out_quiescent_corners 69.5 uA
       (ss_cold) to 203.8 uA (ff_hot); in CI from then on.
   * - ABR-3
     - Comments gave figures that the circuit no longer had: ph falling 0.3 us after run on wake-up (58 ns to
       half-way, 102 ns to 10 %), xa walked down at 0.3 V/us, a 120 uA output quiescent (128 uA at tt), and a
       soft start that "ran five times faster" (an estimate from the capacitance on vbp).
     - low
     - spice/core_ab.spice and spice/ab_stage.spice, doc/design.md and doc/failures.md give the measured
       figures, each with its run.
     - A copy of the run folder of ``signoff sim signoff/liege_buffer_ab.toml wakeup`` at tt, 3.6 V,
       2 pF || 20 kOhm, and of powerdown at tt (xa from 0.36 V to 0.03 V in 2.5 us), both at commit 0aa43f3.
   * - ABR-4
     - signoff/pending listed neither the open findings below nor the parts they ask for (long power-down,
       output current limit, LEF pins, crossings, glitches under mismatch, low-noise core, macro-model).
     - low
     - A row each in signoff/pending, keyed without a colon, with its reason; a row each here.
     - CI prints signoff/pending.
   * - R-14
     - doc/crossings.md predates the soft start and the drawn blocks, and the crossings run neither
       wake_glitch nor entry_glitch.
     - medium
     - Open, not built yet (signoff/pending: crossings_current).
     - None yet.
   * - R-15
     - The LEF gives inp, inn and out as USE SIGNAL, and out is not INOUT.
     - low
     - Open, not built yet (signoff/pending: lef_analog_pins).
     - None yet.
   * - R-16
     - wake_glitch has 2 % of margin without mismatch (244.5 mV at ss_hot, 3.6 V, CI of b6921ac), and no
       run reads it with mismatch seeds.
     - low
     - Open, not built yet (signoff/pending: glitch_mismatch).
     - None yet.
   * - R-17
     - With out shorted to VDDA through 10 Ohm the class-A driver carries 21.1 mA at tt and 36.1 mA at
       ff_cold for as long as the short lasts, through a strap and pin drawn for the running current (the
       review's hand case).
     - high
     - Open, not built yet (signoff/pending: output_current_limit).
     - None yet.
   * - CL-1
     - The class-AB limit's window (1.5 mA kept, 6 mA at most) is narrower than the bias spread times
       channel-length modulation that a gate-voltage replica would carry.
     - medium
     - Open, not built yet (signoff/pending: output_current_limit).
     - None yet.
   * - LN-1
     - Degeneration of the folding sinks does not fit under y at ff_hot, and what fits leaves the sinks near
       21 nV/rtHz.
     - high
     - Open, not built yet (signoff/pending: low_noise_core, noise_stretch).
     - None yet.
   * - LN-2
     - A higher xa or a larger Cc breaks the glitch rows (entry_glitch 252.5 mV and wake_glitch 300 mV in
       noise attempt 3, doc/failures.md).
     - high
     - Open, not built yet (signoff/pending: low_noise_core).
     - None yet.
   * - MM-1
     - A fixed two-pole macro-model misses one load by 9 to 11 deg.
     - medium
     - Open, not built yet (signoff/pending: macro_model_view).
     - None yet.
   * - MM-2
     - The transistor benches probe nodes inside the netlist, so a macro-model can't take their place.
     - medium
     - Open, not built yet (signoff/pending: macro_model_view).
     - None yet.
   * - R-18
     - From the power-down state in equilibrium (ss, 3.6 V, -40 C, input at VDDA - 1.3 V, 20 pF || 20 kOhm),
       out moves 716.7 mV on wake-up against 250 mV (the review's hand case): the PMOS mirror's gate mi
       floats in power-down, in both variants.
     - high
     - Open, not built yet (signoff/pending: wake_long_powerdown).
     - None yet.
