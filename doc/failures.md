# Design failures

One entry a failure met while building liege-buffer: what was seen, the cause, the fix, and the run.
"Hand deck" means a plain ngspice deck in the block's own run folder while it was designed (not
committed); "signoff sim" runs are reproducible from the repository with the command given.

## Amplifier core

**Gain margin 8.6 dB at 20 pF with the planned 35 uA output branches.** Seen: loop hand deck at tt, for
every Cy from 1.9 to 3.75 pF and every Cc from 5.6 to 7.8 pF. Cause: the sum of the second pair's poles is
gmc (1/Cc + 1/CL), so at 20 pF the gain margin is set by gmc/gm1 alone (2.35 with 35 uA); Cc and Cy do not
move it. Fix: 45 uA branches at the lines' unit densities (gmc 0.52 mS, 3.05 gm1): 10.7 dB at tt in the hand
deck, 10.5 dB under `signoff sim ... loop --corner tt` (20 pF). Stage 1 draws about 120 uA instead of 100.

**DR-1's damping budget, reached at the fourth attempt.** Seen: the second pole pair's fitted zeta is 0.39
at 2 pF and 0.34 at 5 pF at tt (`make pz`: tools/pz_fit.py on the loop sweeps of
`signoff sim signoff/liege_buffer.toml loop --corner tt`). Cause: zeta grows only as the square root of
gmc Cy/gm2, and every knob that raises it also moves the 20 pF margins or the current. Attempts, each in a
scratch copy with `signoff sim ... loop` at tt and ff_cold and `tools/pz_fit.py`:
1. Cy from 2.2 to 3.0 pF (the first budget's value), with the loop's first break (1 GH / 1 F, which read zeta 0.36
   and 0.34 for Cy = 2.2 pF): zeta 0.42 and 0.41 at 2 and 5 pF, but the 20 pF phase margin at ff_cold fell
   to 53.8 deg, under the 55 deg limit.
2. Driver w=50u to 25u (gm2 down): zeta 0.44, 0.40, 0.56 at 2, 5, 20 pF at tt; phase margin at ff_cold
   20 pF 55.8 deg, gain margin 9.35 dB: too close to the limit.
3. Output branches 45 to 55 uA (sinks 70 uA; gmc up): zeta 0.43, 0.38, 0.50 at tt; phase margin at ff_cold
   20 pF 59.8 deg and gain margin 10.85 dB (which would also close the gain-margin budget, see the next
   entry), but quiescent 340.9 uA (sim quiescent; target 340) and noise 59.3 nV/rtHz (sim noise; 55.0 now).
None reaches 0.5 at 5 pF. Kept as drawn (Cy 2.2 pF, driver w=50u, 45 uA branches); listed in
signoff/pending (dr1_zeta) with the margins that do pass at every load. The later resize for the gain
margin (next entry) left zeta where it was: 0.41, 0.36 and 0.45 at 2, 5 and 20 pF on the extracted core at
tt (tools/pz_fit.py, which now reports the least damped pair, on the characterisation's loop sweeps). ngspice
pz on the model's equations of the extracted core places the pair more exactly than the fit: zeta 0.474,
0.467 and 0.590 at 2, 5 and 20 pF at tt (`make pz` at commit 65335f5), still under 0.5 at 2 and 5 pF.
4. NMOS cascodes xm5 and xm6 shorter and wider, w=120u l=0.6u ng=12 instead of w=90u l=1u, at the same
   45 uA: gm/ID 15.1 to 20.2, gmc 0.654 to 0.875 mS, their gate capacitance 239 to 176 fF. Sized with the
   model's equations (six variants of cascode W/L and driver W, each redrawn and run through the model at
   tt and ff_cold), then run over every bench at every corner (`signoff sim -j 2
   signoff/liege_buffer.toml BENCH`, and `signoff run signoff/core.toml`, at commit 99083ce). Outcome: the
   budget is met. zeta 0.553, 0.543 and 0.686 at 2, 5 and 20 pF at tt (`make pz` at commit 68fb13b), and
   at least 0.542 at every other corner (eigenvalues of the model's equations). The least phase margin
   went from 64.1 to 62.5 deg and the least gain margin from 11.18 to 13.41 dB (ff_cold, 20 pF), the DC
   gain from 97.9 to 96.2 dB at least, entry_glitch from 175.1 to 193.2 mV (xa sits higher, so its step
   to vss on entry is larger) and wake_glitch from 223.5 to 233.4 mV; every row holds. A first sizing,
   w=90u l=0.5u, also passed every bench, but left entry_glitch 2.5 mV under its limit at ff_cold and the
   DC gain at 94.1 dB.

**Gain margin under the 10 dB budget at ff_cold, 20 pF.** Seen: 9.55 dB on the schematic (CI, commit
935ab5e; 10.5 dB at tt) and 9.54 dB on the first drawn core (signoff sim loop --corner ff_cold, layout at
the old sizes). Cause: gmc/gm1 = 3.05 leaves the second pair close to the unity-gain frequency at the fast
cold corner, where gm1 rises most. Fix: the NMOS cascodes at half their density (w=90u at 45 uA, gm/ID up,
no current) and the second stage at 200 uA with the driver at its old density (w=70u, load w=800u). Swept
first on the schematic at ff_cold, 20 pF (hand script over signoff sim loop): the wider cascodes alone gave
10.90 dB and 59.9 deg, the 200 uA stage alone 9.76 dB and 64.7 deg, both 11.21 dB and 64.2 deg, where 55 uA
branches (attempt 3 above) gave 10.87 dB and 59.8 deg for 20 uA more. On the extracted core:
11.19 dB and 64.4 deg at ff_cold, 20 pF, the least over the corners and loads (signoff sim loop, every
corner, before the bias and power-down repairs), and 11.18 dB and 64.1 deg after them (the characterisation
of doc/design.md). Quiescent current rises by 51 uA to 372.5 uA.

**xa under -0.2 V when out is driven in power-down.** Seen: with the first xa clamp (W/L 220) xa reached
-0.27 V at ff_hot for a 0 to VDDA edge of 1 ns on out (hand deck pdxa). Cause: 5.4 pF of Cc pushes about
20 mA into xa. Fix: W/L 355 (w=160u l=0.45u): -0.17 V at ff_hot in the hand deck.

**ngspice pz gives up on the circuit.** Seen: `pz inj 0 out 0 vol pz` in the loop bench at tt: "Pole-zero
iteration limit reached; giving up after 20191 trials", then the loop break's pole and one pair at
exactly +-j1e8 rad/s repeated, the same at 2 and 20 pF. Cause: ngspice's pole-zero search on the kit's
OSDI PSP devices. Fix, first: poles and zeros from a rational fit of the loop sweep, tools/pz_fit.py
(tested on networks with stated poles and zeros), within 0.6 to 1.5 % of the sweep up to 100 MHz. Tried
again twice. (2) pz of one sg13_hv_nmos common-source stage with an RC load (hand deck, tt): it works and
returns the dominant pole beside four poles near 1e11 rad/s from the device's internal nodes, so the
search itself runs on the OSDI devices and gives up only among the hundreds of such internal roots of the
whole buffer. (3) pz on the model's small-signal equations of the extracted core, written as a linear
netlist of controlled sources (python3 -m model.pz): at 20 pF it matched the equations' eigenvalues
within 0.0003 %, while at 2 and 5 pF it returned a cloud of roots near the origin; with every capacitance
scaled up 1000 times and the roots scaled back, it matched there too. Fix: `make pz` runs pz that way and
keeps the first time scale whose roots match the eigenvalues, and doc/design.md sets them beside the hand
estimates.

**A deck in a sub-folder found no devices.** Seen: "incomplete or empty netlist". Cause: no .spiceinit
beside the deck, so the OSDI models were not loaded. Fix: signoff writes its own; hand decks copy one.

## The drawn core

Each entry was seen in `signoff run signoff/core.toml --only drc,lvs` or `signoff extract signoff/core.toml`
while layout/core.py was written, and fixed in the script.

**M1.b, 12 errors.** Seen: first drc run. Cause: the dummies' gate tie also raised the inner strip, 0.06 um
from the next gate strap. Fix: the dummy gate ties to the rail through the row-end strip only.

**V4.c1.** Seen: drc. Cause: the Via4 column under Cy's right tab ran past the end of the y trunk. Fix: the
trunk reaches 1.3 um either side of each tab.

**xa 135 fF and y 90 fF in the first extraction.** Cause: xa's tracks ran beside xb's (43 fF between them)
and Metal2 ran the full length of every strip. Fix: quiet bias tracks between xa and xb and beside y, 0.2 um
tracks at 0.8 um pitch, the first-stage rows right-aligned to the trunks beside the caps, Metal2 only at the
track end of each strip: 71 fF on xa and 55 fF on y. A 1.0 um pitch gained 2 fF more for 5 um of height and
was left.

**V1.b, CntB.b, CntB.b2.** Seen: drc after the strip change. Cause: two strip vias 0.21 um apart; the tie
ring's column contacts overlapping the strip contacts at the driver. Fix: 0.5 um via pitch; the column
contacts stop short of the strip.

**Resized schematics broke the script.** Seen: runs on resized copies of the schematics. Cause: a device with
fewer fingers than rows gave an empty row; a one-via track broke M3.d (area); the tie ring stuck out of the
thick oxide (TGO.a); "0.45u" read as 0.44999 um was refused. Fix: rows capped at the finger count, tracks at
least 0.8 um long, the oxide box over the rings, sizes snapped to the grid before the range check.

**vbp shorted to xb after the core was resized.** Seen: lvs, "16 nets in the layout, 17 in the schematic",
and the core_loop bench reading out 61.6 mV from mid-supply on that netlist. Cause: vbp crosses the caps
column in Metal3 between Cy and Cc at a fixed height; the taller output stage (w=800u load) moved the first
stage's rows so that xb's track, which runs out to its trunk, lay at that height. Fix: the script takes the
height in the gap farthest from every track that the crossing passes, and stops if none clears: lvs match,
core_loop -0.3 mV at tt.

**The noise stretch row out of reach while every other row holds (three attempts).** Seen: 54.9
nV/rtHz at 10 kHz at tt against 25 (row noise), the folding sinks 70 % of the power, mostly flicker, and a
thermal floor of 31.6 nV/rtHz (doc/design.md). Cause: at a fixed current the sinks' flicker current noise
falls about as 1/L^2, and the thermal floor falls only with gm1. Attempts, each a commit on a branch of its
own with the extracted core redrawn, and runs of `signoff sim -j 2 signoff/liege_buffer.toml BENCH`:
1. Sinks 130u/10u at 65 uA, pair quarters 80u/2u ng=8 on a 40 uA tail (gm1 302 uS), NMOS cascodes
   180u/1u, mirror 60u/6u, Cc 60 x 93.75 um (8.4 pF, the kit's largest single MIM), the bias unit sinks and
   replicas following. Noise 22.36 nV/rtHz (model 22.34), quiescent 372.1 uA, phase margin 66.1 deg and
   ugf 4.21 MHz at worst, but the gain margin fell to 8.30 dB at ff_cold, 20 pF, under the 10 dB budget
   that R-6 closed, and the benches run later gave pd_current failing (xa at -0.236 V at ss_hot), 225.5 mV
   of entry_glitch and 282.1 mV of wake_glitch.
2. On 1, NMOS cascodes 200u/0.5u (gmc 1.03 mS), mirror 45u/5.5u (its pole from 9.2 to 12 MHz), Cy 2.6 pF.
   Noise 22.76 nV/rtHz, gain margin 10.73 dB and phase margin 63.03 deg at worst, zeta 0.545, 0.525 and
   0.601, and step, follow, startup, psrr, offset (0.467 mV), iref and core.toml all met; but pd_current
   failed (xa at -0.235 V at ss_hot when out is driven with 1 ns edges through the larger Cc), entry_glitch
   was 252.8 mV and wake_glitch 299.3 mV.
3. On 2, the xa clamp at w=240u (W/L 533). pd_current met (13.55 nA, xa within -0.161 V), but entry_glitch
   252.5 mV (tt, 3.6 V) and wake_glitch 300.0 mV (ss_hot, 2.5 V) miss their 200 and 250 mV. The longer sinks
   lift xa's running level from about 0.30 to 0.44 V, and its step to vss on entry reaches out through Cc;
   on wake-up the larger Cy and Cc raise the charge out pays before the loop takes over.
Outcome: no attempt holds every row, so the buffer keeps its core and the stretch row stays unmet at 55.0
nV/rtHz (pending noise_stretch). A core like attempt 3 would need a new release and entry order in
power_down and bias to keep the glitch rows.

## Bias and power-down

**vbnc replica left 38 mV of margin on the sink.** Seen: replica hand deck at tt. Cause: the triode
self-cascode device (w=4.4u) too wide. Fix: w=3.2u: 72 to 156 mV over the five corners.

**Iref 9.14 uA with rppd l=19u.** Seen: hand deck at tt. Cause: the kit's rppd model adds bend and head
lengths to the four segments. Fix: l=17.8u: 10.0 uA.

**The vbnc branch carried 8.9 uA instead of 10.** Seen: hand deck at tt. Cause: 12.8 mV across its source
switch plus body effect on the unit source under it. Fix: switch widened to W/L 16 and the unit source in
its own well on its source: 9.68 uA.

**pd_b rose to 0.90 V on a 1 us VDDA ramp with VDDL absent.** Seen: DR-5 hand decks. Cause: below about
1.5 V of VDDA the keepers have no gm, so the latch follows its capacitances. Fix: 54 fF cap_cmim from out
to vdda and from out_b to vss: 0.46 to 0.73 V at most while VDDA is low, and every ramp ends in
power-down.

**The whole macro's operating point failed at ss_hot.** Seen: Newton, gmin and source stepping all failed
for the running follower at ss_hot (loop, psrr; 9 of 9 runs at 2.48 to 2.52 V and 120 to 130 C, hand decks
with ngspice's transient fallback switched off); other corners needed gmin stepping. Cause: pd_b came
straight off the level-shifter latch, whose pull-up is about 3 uA, and fanned out to nine bias and clamp
gates; gmin stepping loads every PSP device's internal gate node, pulled pd_b down (1.45 V at 1e-7 S per
node), opened the bias switches and dropped the bias into its zero state, from which the stepping could not
jump back. The circuit has one DC state (bias loop, follower loop and latch each swept open: one crossing).
At run pd_b also sat 80 mV under VDDA, leaving 78 mV of gate drive on three PMOS in the off state. Fix:
two-high inverters between the latch and pd, pd_b (power_down): the op converges by gmin stepping at all
five corners, ss_hot included, pd_b reaches VDDA, and power-down current rises by 0.15 nA at ff_hot.

**The power-down state at a steady supply has no operating point.** Seen: after that fix, startup at
tramp = 0 stopped with "Transient op failed" when the deck began at a steady VDDA with run low. Cause: in
power-down most internal nodes hang on leakage alone. Fix at the bench: VDDA rises in 1 us with run low and
power-down is released at 30 us, still at a steady supply (start_us 1.02 us at tt, sim startup).

**Devices outside the kit's range.** Seen: tests/test_device_range.py failed on bias.spice (fingers of
16.7 um, L 30 um) and level_shift.spice (L 60 um, W 0.15 um, L 120 um). Fix: the multiplier's unit device in
8 fingers (w=66.8u, still 0.15 uA/um), long devices as two-high stacks of 0.3u/10u, the keeper of out_b an
NMOS gated by out.

**The transient fallback at tt with the input at 0.3 V and at sf and fs.** Seen: follow at tt, and hand
decks of the running follower. Cause: the out_b keeper fought the latch pull-up while running, so pdl_b sat
0.1 V under VDDA; gmin stepping pulled that weakly held node further, pd rose and the bias dropped into its
zero-current state, which the stepping could not leave. Removing the keepers converged; a stronger keeper
converged with the latch in the wrong state. Fix: keepers that fight nothing while running.

**The fallback came back at every corner after the first entry ordering.** Cause: that version drove every
line from pdl_b, the same weakly held node. Fix: every line from pdl, which the pull-down stack holds hard;
hand decks at seven corners converge by gmin stepping.

**vbnc late at wake-up.** Seen: vbnc stayed at 0 V until 0.8 us after run at ss_cold, so stage 1 had no
cascodes while the load current rose. Cause: its replica was fed from vbp. Fix: a copy of the unit device
on na feeds it; the wake-up excursion fell from 492 to about 300 mV (ss_cold, 1.2 V, 20 pF, hand deck).

**A faster vbp made the wake-up excursion larger.** Seen: hand decks with the vbp line driven faster and
slower. Fix: 200 kOhm of rppd between the vbp diode and the line, which carries no DC.

**The first entry order made a dip instead of a spike.** Seen: a strong early vbp clamp with an early vbpc
clamp left the driver on with the load off (-280 mV) and stopped the mirror. Fix: only a weak early vbp
clamp; pd rises slowly into 1.5 pF and pd_b follows pd.

**pd_b rose to VDDA on a 1 us VDDA ramp with VDDL absent** (3.2 V at tt) once pd had a weak pull-up. Fix:
pd_b's pull-up is also cut by pdl, 54 fF holds pd_b down, and the pd capacitor goes to vdda: pd_b stays at
or under 84 mV on 1 us and 100 us ramps at every corner (hand deck).

**"Timestep too small ... trouble with node run" in powerdown, 1 to 3 runs in 30.** Cause: stacks of four
to eight weak devices left internal nodes hanging on leakage, which jumped 0.6 V in one step during the
VDDA ramp (raw dump of the failing step); slow run edges added a second trigger. Fix: two-high stacks, a
20 fF wire load of run inside power_down, and run rising at 2 us with a 1 ns edge in the bench: no failure
in a battery of 30 runs. The numerical root was not pinned down further.

**The schematic fault y_clamp_to_out no longer reached the simulation.** Seen: with the core drawn, the
patch to spice/core.spice alone made the extraction's match fail, and every powerdown run stopped on
"no such vector v(xdut.xcore.xa)" instead of failing pd_current. Cause: every bench simulates the core from
its layout. Fix: the patch carries the same slip into the layout script's connection table, so DRC and LVS
stay clean and pd_current fails (output leakage 11.8 mA at tt, hand copy).

**vbp settled after READY (review R-9).** Seen: a copy of the unit source on a copy of vbp came within 5 %
of its final current 9.6 to 11.6 us after release, and READY rises 8.5 us after EN. Cause: the 200 kOhm
filter on vbp, whose job is a slow rise of the load current on wake-up. Each attempt below was run with
`signoff sim` on the extracted core and the schematic bias, wake_glitch at 2 pF and VDDA/2, in a run folder
of the bias's designer (not committed):

1. A bypass of the filter timed by a ramp (commit dcd9395): wake_glitch 293 to 314 mV at tt, 2.5 V. Cause:
   the tail and the load share vbp, and y starts at vss while stage 1 slews at the tail's current, so a load
   current that rises fast lifts out before y reaches the driver's threshold.
2. A 20 uA pull-down to the load's threshold, stopped by a latched comparator, then a 100 kOhm filter and a
   bypass at 70 %: all lines settled 1.6 us after release at tt, but wake_glitch was 522 mV at tt, 497 at
   ss_cold and 607 at ff_hot. Cause: the latch tripped about 100 ns late while the pull-down swept vbp at
   1.3 V/us, so the load jumped to half its current. Weaker pull-downs and earlier trips gave 374 to 445 mV.
3. The pull-down cut by a mirrored copy of the load current: 370 to 950 mV. Its feed, taken from na,
   overshot while the multiplier started, and the mirror at 0.06 uA was too slow to stop it.
4. A follower pull-down (xpp) whose gate sits two diodes under vdda, so it lets go by itself. With a long
   replica diode (40u/4u at 0.15 uA) the pull-down waited 1.7 us at ss_cold for the replica's gate charge:
   231 to 257 mV against 3.7 to 4.4 us. Pulling k to vss in power-down made k rise from below on wake-up
   and vbp overshot: 314 to 346 mV.
5. The short replica (2.5u/1u), a 370 kOhm filter and a bypass at 7 % of the load current: at ss_cold
   every line within 5 % 3.89 us after release, and wake_glitch 245.4 mV at worst (ss_hot, 3.6 V). Every
   variant of this circuit lay on one line at ss_cold, from 3.6 us at 257 mV to 5.5 us at 198 mV.
6. Drawn, that bias gave 252.5 mV and 4.10 us at first (`signoff sim` with the bias's layout key, in a run
   folder of its layout's designer). Cause: 13 fF of wiring on bz cost 0.3 us, and k, which floated in
   power-down, took its level from the capacitive division of the supply ramp, 0.23 V lower than on the
   schematic, so the follower turned on early. Fix: narrow devices at the track side of their rows (bz
   4.75 fF), a vdda well under the soft start's wiring, and k held at vdda in power-down by xkh. With k
   held the drawn bias lost 4 mV of wake_glitch and gained 0.16 us over the schematic, so the filter went
   to 320 kOhm: 3.91 us at ss_cold and 244.5 mV at ss_hot, 3.6 V, every block drawn (`signoff sim`).

**The bypass held vbp on entry.** Seen: entry_glitch 264 mV at ff_hot, 2.5 V, with the fix above. Cause:
with the bypass closed, power_down's weak clamp on vbp (15 to 46 uA) fought the unit sink's 10 uA and left
vbp 0.55 V under VDDA until pd opened the bypass 1.2 us later. Fix: the clamp twice as wide; entry_glitch
195.1 mV at worst (tt, 3.6 V), same run folder.

## Drawn bias, power_down and the macro

**Metal1 under a via pad was too small (M1.d).** Seen: the kit's DRC on the first drawn bias, at the
0.3 um fingers of xms1 and xms2. Cause: the shared row drew a 0.26 x 0.3 um pad, 0.078 um2 against 0.09.
Fix: the bias widens such pads (widen_strips in layout/draw.py), and power_down does the same for its narrow
fingers. The shared row still draws the small pad for a finger under about 0.45 um.

**Via4 not covered by Metal4 under the rails (V4.c1).** Seen: the kit's DRC on the first drawn bias. Cause:
the supply columns stopped at the rail's edge. Fix: the columns run through the whole rail.

**Floating resistor dummies.** Seen: extraction of the first drawn bias, 21 fF on xr1's dummy strap to
nothing. Fix: the dummies are tied to the nearer supply.

**The bias script could not place one more device.** Seen: `python3 layout/bias.py` stopped with "no free
Metal4 column for pd_b" once xkh joined the schematic, and with xkh moved elsewhere in the schematic the
bias came out 120.4 um wide, over its budget. Cause: xsds stood alone in its PMOS row, too short for a
column, and xkh then took the room that pd_b needed. Fix: xsds and xkh in the soft start's PMOS row, and
each small band starting where its own rows end: 110.0 x 81.9 um.

**The undrawn-device test failed on the wrong device.** Seen: tests/test_layout.py, after xkw and xsds
joined the bias. Cause: tests/cases/bias_wire_loads.spice held the earlier schematic, so the script
refused xsds before it reached the wire loads the test plants. Fix: the case is the current schematic
plus the four wire loads.

**A swapped-strap fault that DRC caught first.** Seen: the macro's planted fault, first form. Cause: swapping
two lanes moved a via onto another lane (V3.c1). Fix: the fault swaps the two stubs at the bias end, so LVS
alone catches it.

## The class-AB variant

Runs named "sim BENCH" are `signoff sim signoff/liege_buffer_ab.toml BENCH` on the schematic core_ab, at the
corners named, while it was designed (before commit 89676b2); hand decks are operating points of the
follower with the output devices' currents printed.

**A series switch in the floating PMOS's drain cut the sink current at ss_hot.** Seen: sim follow with
1 kOhm, 196 mV of error at 0.3 V at ss_hot (2.5 V): yn could not rise above 1.29 V. Cause: an NMOS switch on
pd_b between xmfp's drain and yn had 1.2 V of gate drive there, less with its body effect, just when xmn needs
about 1.6 V on its gate to sink 0.95 mA at 0.3 V. Fix: the switches sit in the floating devices' sources, where
each has its largest gate drive while its device carries the most, and each stack holds a copy at its own
current so that the drop cancels in the translinear loop: 0.11 mV at ss_hot.

**Wide output devices left the cascodes no room at ff_hot.** Seen: hand deck, with xmp 240u/0.6u and xmn
120u/1u for gm2: vds - vdsat of xm10 -38 mV and of xm5 9 mV at ff_hot, and sim loop gave 66.4 dB with
1 kOhm at ff_hot. Cause: yp sits one Vsg of xmp under VDDA and yn one Vgs of xmn over vss, and a low-density
output device has a small Vgs at the hot corners, where the cascodes need the most. Fix: xmp 84u/0.6u and xmn
48u/1u, and xm5 and xm6 at l=1u for gm ro (a stage-1 gain of 67 instead of 64 dB at ff_hot): 75.3 dB at
worst (ss_hot) with 1 kOhm.

**The PMOS stack starved at ss_cold.** Seen: hand deck, the output quiescent current 71 uA at ss_cold
against 129 at tt, the sink xnm's 10 uA down to 3.5 uA. Cause: two PMOS diodes at -40 C leave vfp only 0.4 V
over vss at 2.5 V, and the sink and its switch were sized for 0.25 V. Fix: the sink xnm at 16u/1u and its
switch at 8u/0.5u: 6.0 uA at ss_cold, 70 uA of output quiescent (0.54 times typical).

**Entry into power-down drove out toward a rail.** Seen: sim powerdown at 2 pF || 20 kOhm. With the stacks
fed from vbp and every clamp on pd or pd_b, entry_glitch was 200 mV at ff_hot: the stacks collapse within
0.1 us of the fade, the floating pair lets go of the branch current, and the still-running sinks pull xa to
vss in 50 ns, which reaches out through Cc. Slowing the stacks with 1 pF on each gate stalled the fade at
the cold corners, and then the bias lines' collapse at pd steered the branch current through the one
floating device still biased into an output gate: out went to 3.5 V at ss_hot (1.8 V excursion) and to 1.1 V
of excursion at ss_cold. Ideal edges in a hand copy (both floating gates at once, then yp, then yn and xa,
20 ns apart, keyed on pd at 0.8 V) still gave 91 to 360 mV without the capacitors and 1.8 V with them,
because the bias lines start to collapse before any edge of pd comes. Fix: px_b, an
inverter of pd with a weak pull-up, trips near the NMOS threshold, and with px it clamps both floating
gates and pulls vbn down together, so the sinks stop with the branch; yp, yn and xa follow on later lines
(pd_b, pdl), xa walks down through a weak clamp, and its hard clamp comes late in pd's ramp (ph); the stacks
have no capacitor. entry_glitch: 121 mV at worst at 2 pF || 20 kOhm on the schematic (sim powerdown at
the five corners); on the extracted core 109.9 mV, and 18.7 mV with 20 pF || 1 kOhm (signoff run at commit
6fe3a3a).

**A residual feed of the stacks brought the output stage up ahead of the loop.** Seen: sim wakeup, 0.45 to
1.2 V of wake_glitch over the corners. Cause: a 1 uA feed from vbpc kept the floating pair carrying the
branch current through the fade, which helped the entry, but on wake-up it biased the stacks as soon as
vbpc was released, long before vbp's soft start gave the tail its current. Fix: the feed is gone; the
stacks come up with the tail.

**The weak inverter of pd stopped the operating point at ff_cold.** Seen: hand deck and sim quiescent at
ff_cold: gmin and source stepping failed and the transient fallback lost its timestep ("trouble with node
run"); a pull-up from vbpc instead found a second state with the bias off, which holds itself. Cause: a
two-high 0.3u/10u pull-up leaves px_b too weakly held, and a pull-up that the bias feeds can keep the bias
dead. Fix: 0.3u/4u against a 6u/0.5u pull-down stack, which trips nearly as early as the 10 um pull-up did
(sim powerdown at ss_cold, 2 pF || 20 kOhm, while the residual feed was still in: 172 mV, against 157 mV
with the 10 um pull-up and 265 mV with 0.3u/4u over 2u pull-downs).

**wake_glitch at 2 pF || 20 kOhm, met at the fifth attempt.** Seen: sim wakeup at vin = VDDA/2, up to
1.2 V of excursion at ss_cold with the first circuit. Cause, in order of what was found: the PMOS stack's
sink copied xnd1, so vfp waited for vfn to charge, and xmfn alone took the branch current; with Cy on yn
alone, yp moved five times faster than yn when the pair first conducted, so xmp turned on first; xa starts
from vss and must reach its running level through Cc while only the load holds out; and vbp carries 2.2 pF
of gates in this core against the class-A core's 12 pF, so the soft start that sets the pace of the wake-up
had five times less to charge. Attempts, each at the five corners, both supply ends and both loads:
1. The PMOS stack sunk from vbp through a mirror of its own (xsq, xnq, xnm) and 0.1 pF on vfn to match vfp's
   gates: 590 mV at worst at 2 pF || 20 kOhm, 540 mV with 20 pF || 1 kOhm.
2. Cy split between yn (to vss) and yp (to VDDA), 0.5 pF each: 400 mV at worst (ss_hot, 3.6 V), 207 mV with
   1 kOhm.
3. Most of Cy on yp (1.0 pF against 0.15 pF), so xmp does not lead: 350 mV at 2 pF || 20 kOhm, 133 mV with
   1 kOhm (358 mV at ff_hot, 3.6 V on the extracted core, signoff run at commit 16ac723).
4. The floating gates held clamped 1.5 us longer on wake-up (ideal edges in a hand copy): 550 to 610 mV,
   worse.
5. Attempt 3 with 3 pF from vbp to VDDA (xcbp) and the hard clamp of xa let go last, about 0.1 us after run
   (a weak pull-down of ph), past vbnc's overshoot, which coupled xa up through xm5's gate: in hand copies of the
   extracted runs at six of the worst cases, 99 to 191 mV; on the schematic at the five corners (`signoff
   sim --schematic ... wakeup`), 203 mV at worst with 2 pF || 20 kOhm and 76 mV with 20 pF || 1 kOhm;
   on the extracted core 202.6 mV (ff_hot, 3.6 V) and 90.4 mV (signoff run at commit 6fe3a3a).
Kept as attempt 5.

**The output stage's bench lost one sample's operating point.** Seen: `signoff run
signoff/liege_buffer_ab.toml` at commit a631504, ab_out_quiescent_spread could not be measured: at tt
sample 2, tools/out_stage.py's operating point at 0.3 V (taken from scratch after `alterparam` and `reset`)
failed gmin and source stepping and fell back to a transient one, which the bench refuses. Cause: not
found in the circuit: the same sample converged with other sizes of ph's pull-down, and sample 6 at
ss_cold failed with ph's first, strong pull-down too (hand copies of the run folders). Fix: the bench takes the operating point at
mid-supply and reaches each end of the input range by a DC sweep from it, so that every step starts from
its neighbour's solution: all 40 samples at tt converge without the fallback (`signoff sim ... outstage
--corner tt`). At ss_cold, outside any row, one sample of 40 still needs the fallback at mid-supply.

**zeta of the second pole pair under 0.5 at 2 pF || 20 kOhm, unmet.** Seen: rational fits to the extracted
loop at tt (`signoff sim signoff/liege_buffer_ab.toml loop` at commit 0aa43f3, then `tools/pz_fit.py --fmax
2e8`, 6 zeros and 7 poles): 0.47 at 121.7 MHz, where the variant's target is 0.5; at the other corners, 0.44
(ff_cold) and 0.47 (ff_hot) at the same load. Cause: the pair is the one of wn = sqrt(gm2 gmc/(Cy CL)),
least damped at the smallest load; with the phase margin at 75.4 deg and the gain margin at 21.7 dB there,
no row sees it. Attempts, each a copy of the extracted tt run folder with one device edited:
1. Cy on yp 1.0 to 1.16 pF: 0.47; Cy on yn 0.15 to 0.29 pF: 0.46.
2. Cc 4.7 to 4.1 pF: 0.49; to 5.4 pF: 0.46.
3. The NMOS cascodes xm5 and xm6 twice as wide: 0.49.
4. xm5 and xm6 at l=0.6u and 0.7u (1 um before): 0.53 and 0.51 at tt, at least 0.51 and 0.49 over the five
   corners, but the dc gain with 1 kOhm falls from 75.3 to 72.3 and 73.3 dB at ss_hot, and with either
   length drawn (DRC and LVS clean) the output stage bench lost the DC operating point of 2 of its 40 seeds at
   tt (`signoff sim signoff/liege_buffer_ab.toml outstage --corner tt`), so ab_out_quiescent_spread could not
   be measured; more DC iterations and gmin or source steps did not help.
Kept at l=1u; the target stands in signoff/pending (ab_loop_zeta) with 0.47.

## Benches and tools

**Benches that serve both macros broke the model's deck and a loop test.** Seen: once loop.sp took `.include
dut.inc` and `.if (ab == 1)` blocks, model/op.py's copy of the bench lost its parameters, and
tests/test_loop_margin.py, which swapped the old include for an ideal macro, failed. Cause: op.py dropped
every line that starts with `.include` or `.end`, which took `.endif` and dut.inc's `.param` lines but kept
`.if`, `.else` and both instances. Fix: op.py keeps the branch that ab = 0 takes, puts dut.inc's `.param`
lines where its include stood, and stops on an `.if` it can't resolve or one with no `.endif` (tests in
tests/test_model.py); the loop test swaps the new include for both ideal macros.

**The class-A offset samples changed with the order of the two instances.** Seen: `signoff sim
signoff/liege_buffer.toml offset --corner tt` gives an offset sigma of 1.450 mV over the 40 seeds with the
class-A instance first in offset.sp, and 1.179 mV with the class-AB instance ahead of it (a hand copy at commit
0aa43f3). Cause: ngspice draws mismatch for the instance on the `.if` branch not taken too, so every class-A
sample got other draws. Fix: the class-A instance comes first in offset.sp, the one bench with both
instances whose class-A row draws mismatch, so that row keeps its samples.

**An offset sample stopped at ff_cold.** Seen: mismatch sample 6 of the offset bench at ff_cold stopped with
"Timestep too small ... trouble with node run" at 0.319 us, during the VDDA ramp where the pd drivers
switch, at a maximum step of 50, 40 and 25 ns. Cause: not found; the same sample runs with 20 and 10 ns
(-1.795 mV). Fix at the bench: a 20 ns maximum step, with which all 40 samples run at ss_hot and ff_cold
(`signoff sim signoff/liege_buffer.toml offset --corner ff_cold --samples 40`).

**A crossings configuration named liege_buffer took the project's pending list.** Seen: signoff failed the
pending rows of signoff/pending on crossings/liege_buffer.toml with "nothing fails under the pending row".
Cause: signoff applies signoff/pending by the configuration's file name. Fix: crossings/crossings.toml.

**ready_error read "not measured" at two crossings.** Seen: the first `make crossings` on the final circuit,
at ss_cold_3v6 and sf_cold_3v6: "err_mv is 0.0017 against at most 1 mV, so it seems not to be printed in
mV". Cause: the crossings configuration lacked the as_printed note that signoff/liege_buffer.toml gives the
wakeup bench. Fix: the same note there; the run was made again whole.

**Layout tests tied to the schematic's sizes.** Seen: two tests of tests/test_layout.py failed once the core
was resized, on an edit that looked for the old size. Fix: the tests resize an instance by name, whatever
its sizes are.

**`>` in a .control `let` wrote a file.** Seen: "ambiguous output redirect" in powerdown under signoff sim.
Cause: ngspice takes `<` and `>` in control lines as redirection. Fix: `lt` and `gt`.

**Indexing a measured value failed.** Seen: "indexing a scalar" in powerdown and noise. Cause: a one-point
vector is a scalar in ngspice. Fix: a `meas ... find ... at=` value, or the scalar itself.

**A bench switch made the powerdown transient stop.** Seen: "Timestep too small ... trouble with node run"
at 60 us under signoff sim at tt. Cause: an ideal switch closing in 1 ns onto the floating output. Fix: a
bench resistor falling from 1 TOhm to 100 Ohm over 1 us.

**`.param` values do not reach `.control` commands.** Seen: "TSTOP is invalid" in startup. Cause:
braces are not evaluated in control lines. Fix: the times as node voltages read back with `$&vector`.

**scipy's cubic RegularGridInterpolator returned 0 for values near 1e-9.** Seen: Cgg error 100 % in the
first `python3 tools/gmid.py check`. Cause: scipy 1.17.1's cubic path on data of that size. Fix: the tables
interpolate log(q), or q/max|q| where q changes sign: err_pct 0.389 at tt.

**Cubic interpolation of ID and gm missed by up to 460 % below threshold at VSB 0.8 to 1.5 V.** Cause: ID is
exponential in VGS and VSB on a coarse VSB grid. Fix: log interpolation and a 0.3 V VSB grid: worst 0.7 %
at 30 random points with L >= 0.8 um.

**A missing .vvp left the wake-up bench printing no figure, with ngspice exiting 0.** Cause: d_cosim only
prints Icarus's "Unable to open input file". The row then has no value, which signoff counts as a failure;
`make` builds the .vvp before every signoff run.

**The loop bench read a railed amplifier at ss_hot.** Seen: in the first CI run, `signoff run` refused the
loop figures at ss_hot: out sat 1202.6 mV from VDDA/2 (the DC check of tools/loop_margin.py). Cause: at
ss_hot the whole macro's operating point does not converge by Newton, gmin or source stepping (bias and
core alone, or bias and power_down alone, do); ngspice then falls back to a transient operating point,
which can't settle through the 1 GH / 1 F break, so the AC ran about a junk point. Fix: the loop is broken
by a series 0 V AC source at inn (Middlebrook's voltage injection): DC stays closed with no large element,
the fallback settles (out 0.2 mV from VDDA/2 at ss_hot), and inn's own gate load stays on out. At tt the two
methods agree within 0.3 % in ugf and 0.4 deg in phase margin (signoff sim loop --corner tt, before and
after).

**`wrdata` after `noise` wrote the integrated noise, not the spectrum.** Seen: "no such vector
onoise_spectrum" in a hand deck for the noise shares. Cause: `noise` leaves the integrated-noise plot
current. Fix: `setplot` to the spectrum plot first (benches/noise.sp reads inoise_spectrum there).

**ngspice's transient fallback can report a wrong operating point.** Seen: with a mistyped `optran` line
the fallback stopped at t near 0 and gave a half powered-down state (pd 0.94 V, vbn 0) as a converged
point (hand decks for the ss_hot convergence). Cause: `optran 1 1 1 100n 0 0` is refused but its values
are kept. Fix: the loop bench refuses any run whose out is more than 50 mV from VDDA/2, and the op now
converges without the fallback in loop and psrr; follow at tt still needed it once in CI (signoff notes
it), and its figure there, 0.399 mV, agrees with the core's hand deck (0.41 mV).

**The wake-up bench read every line as settled.** Seen: line_err_pct printed exactly 0 at every corner,
its readings at READY and 20 us later equal to every digit. Cause: `meas ... find` on a vector made with
`let` from a branch current returned the same value at both times; why was not found. Fix: the bench
measures i(v.xsen.*) directly.

**pd_block lost its timestep at ff_cold.** Seen: `signoff run signoff/power_down.toml`, ff_cold, 3.6 V,
VDDL on: "Timestep too small" 0.49 us after run fell, naming the node run. Cause: not found; the same
run.sp finished with a 10 ns step limit or a 1 ns print step, and gave 0.014 nA. Fix: the deck limits the
step to 10 ns.

## The model

**The model's phase margin sat 0.8 to 1.2 deg under the transistors'.** Seen: pm_model against pm_tran in
`signoff sim -j 5 signoff/liege_buffer.toml model` at commit 8cdf2de, at every corner and both loads.
Cause: the model holds the bias lines at AC ground, while in the circuit vbp carries the load's 9.8 pF of
gate and the power-down block's filter. In a hand deck of the tt run with 1 uF from each bias line to its
supply, the transistors gave 76.368 and 66.833 deg against the model's 76.366 and 66.838. Fix: none
needed within the 5 deg of model_pm; the cause is written in doc/design.md.

**The settling estimate passed a step that had not settled.** Seen: tests/test_model.py, a step cut off
after 1 ns, gave a settling time instead of an error. Cause: the error was taken against the response's
last sample, which is always within tolerance of itself. Fix: the error is taken against the follower's
DC gain from the nodal equations at 0 Hz.

## The sequencer's flow

**The power grid failed at 30 % utilisation (PDN-0185).** Seen: the flow's floorplan step, first
configuration. Cause: a core about 48 um wide is too narrow for the stock grid's TopMetal straps. Fix: a
fixed 60 um core placed on the site, track and row grid (a core corner off the row grid was moved by the
flow, IFP-0028).

**Detailed routing spent 80 s on one Metal3 spacing error.** Seen: between clk and VDD at the die's left
edge, in the router's log. Cause: pins on the sides ran into the via stacks that join each row's rail to
the ring. Fix: pins on the top and bottom edges only; routing then took 5 s with no violation.

**Synthesis ran ABC with a clock period of 0.** Seen: the synthesis log. Cause: the flow reads the period
from the SDC's text, and the first SDC gave it through a Tcl variable of another name. Fix: the variable
is named clk_period, as the flow expects.
