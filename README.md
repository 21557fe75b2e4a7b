# liege-buffer

The unity-gain output buffer macro of a microcontroller family on IHP SG13G2: it drives the on-chip ADC
inputs and analog pins from a 2.5 to 3.6 V analog supply between -40 and 125 C, with a power-down state
and a defined wake-up from the 1.2 V logic. Headline: 3 MHz unity-gain frequency into 20 pF with at least
55 degrees of phase margin at every corner. Every analog device is sg13_hv (3.3 V thick oxide); resistors
and capacitors are the kit's rppd and cap_cmim.

The whole buffer is built at transistor level and runs every row of the specification at the five locked
corners. Every analog block (bias, core and power_down) is drawn by a short gdstk script, clean in the
kit's KLayout DRC and matched in netgen LVS, and every bench simulates the three blocks' extracted
capacitance. A fourth script assembles the macro from the three blocks with its straps and edge pins, and
Magic writes its LEF. A Python model of errors and
noise, built from the extracted core's operating point at each corner, predicts phase margin, settling,
offset and noise, and the wake-up sequencer has its own self-checking bench, reset test and a routed
layout from the kit's stock OpenROAD flow. The datasheet is doc/datasheet.md.

A class-AB variant, liege_buffer_ab, has the same pins, bias, power-down and input stage with a push-pull
output stage driven through a floating class-AB control, for loads down to 1 kOhm returned to mid-supply:
it sinks 1.5 mA and sources 0.5 mA within 0.5 mV of its input at 3.6 V. Its core is drawn and extracted
(layout/core_ab.py), and its configuration runs the rows that the output stage changes at the five corners
with 1 kOhm and with 20 kOhm.

## Quick start

The machine must have signoff, ngspice, Icarus Verilog, KLayout, Magic, netgen, Yosys and OpenROAD on
PATH, the kit under $PDK_ROOT and OpenROAD-flow-scripts in $FLOW_HOME. From the project's root:

```
make setup                    # Python packages of requirements.txt
make                          # build, then every bench at tt
make bench B=loop C=ss_cold   # one bench at one corner
make test                     # what CI runs
```

`make setup` checks that those tools are there, runs pip for the Python that runs the project and leaves
a stamp, so it runs again only when requirements.txt changes. Every build and test target depends on it,
so a plain `make` in a fresh clone sets up first.

## Block diagram

```
          VDDA (2.5-3.6 V)                                          VDDL (1.2 V)
  +------------------+  vbp vbpc vbnc vbn  +--------------------------------------+
  | bias             |-------------------->| core                                 |
  | constant-gm beta |                     |  fc_stage: PMOS-input folded cascode |
  | multiplier (K=4),|                     |     inp,inn -> y      xa (low Z)     |
  | PMOS unit device,|                     |  cs_stage: class-A NMOS CS driver,   |---- out -> 20 pF || 20 kOhm
  | rppd, start-up   |                     |     PMOS current-source load         |       to VDDA/2 (2 pF light)
  +--------^---------+                     |  Cc: cap_cmim from out to xa         |
           | pd pd_b  switches, clamps     |  Cy: cap_cmim from y to vss          |
  +--------+----------------------------+  |  (indirect compensation, no Rz)      |
  | power_down: kit inverter on VDDL,   |->+--------------------------------------+
  | static level shifter with keepers,  |  pd (clamps of y and xa inside the core)
  | pd/pd_b drivers, bias-line clamps   |
  +--------^----------------------------+
           | run (1.2 V)               +---------------------------------------------+
           +---------------------------| wake_seq (SystemVerilog, VDDL): EN -> 2-flop  |<- en, clk 4 MHz, rst_n
                                       | synchroniser -> run; count 32 cycles -> ready |-> ready
                                       +---------------------------------------------+
```

The follower is closed outside the macro (out to inn). Files: `spice/` one block a file (`bias`, `fc_stage`,
`cs_stage`, `core`, `level_shift`, `power_down`, and the top `liege_buffer`; the variant's `fc_ab_stage`,
`ab_stage`, `core_ab` and top `liege_buffer_ab`), `layout/` the scripts that draw
each block and assemble the macro (with their shared helpers in `draw.py`), `benches/` plain ngspice
decks (each takes either macro through `dut.inc`: the parameter ab picks it, rload sets the load), `model/` the Python model of errors and noise, `rtl/` the
sequencer, `tb/` its Icarus benches, `flow/` its OpenROAD configuration and run script, `tools/` the gm/ID
tables, the loop measurements and the load table, `signoff/` the sign-off configurations and the
pending list, `crossings/` the configuration of the crossings run outside CI, `ab/` that of the
variant's other rows (offset, noise, supply rejection, start-up), run outside CI by `make ab-rest`, `tests/` (`faults/` planted
bugs, `cases/`), and `doc/` the datasheet (`datasheet.md`) with its curves and their scripts, the design
notes with hand estimates (`design.md`), the review table (`design_review.rst`), the failures
(`failures.md`), the crossings (`crossings.md`), the load sweep (`loads.md`) and the variant's other rows
(`ab_rest.md`).

## Layout

![macro layout, 292.1 x 237.9 um](doc/macro_layout.png)

The macro is 292.1 x 237.9 um (69495 um2, signoff's liege_buffer.area_um2). layout/liege_buffer.py places
the three drawn blocks: the core turned a quarter left with its ports facing down, power_down mirrored on
the vss rail, and the bias upside down above it, so both blocks' port stubs face a channel between them.
The straps run on fixed lanes 2 um apart, with a vss shield between the bias lines and pd, pd_b and run,
and another on each side of inp and inn. The straps add 10.7 (vbnc) to 16.8 fF (vbp) to
each bias line, under the 50 fF budget: in CI of commit 78071b2, the capacitance of each line in
macro.toml's extraction less that in each block's own. `make lef` has Magic write
build/lef/liege_buffer.lef (pins and obstructions), which signoff's lef check holds. Its pins, from the
same CI's build:

| pin | layer | rectangle (um) | edge |
|---|---|---|---|
| vss | Metal5 | 0, 0 to 292.08, 5.00 | bottom |
| vdda | Metal5 | 0, 232.93 to 292.08, 237.93 | top |
| vddl | Metal5 | 288.08, 8.00 to 292.08, 62.00 | right |
| inp | Metal4 | 0, 17.59 to 2.00, 17.99 | left |
| inn | Metal4 | 0, 18.79 to 2.00, 19.19 | left |
| run | Metal4 | 0, 68.30 to 2.00, 68.70 | left |
| out | Metal4 | 0, 187.09 to 2.00, 187.49 | left |

| block | size (um) | drawn by |
|---|---|---|
| core | 220.6 x 176.6 | layout/core.py: the input pair's eight quarters in a common-centroid pattern with dummies, the folding sinks and mirror sources interdigitated, Cy and Cc as MIM blocks, the output stage on the right |
| bias | 110.0 x 81.9 | layout/bias.py: the multiplier's unit and K devices in one common-centroid row with dummies, each mirror beside the unit it copies, both rppd with dummy strips, the start-up and soft start in rows of their own |
| power_down | 79.6 x 60.0 | layout/power_down.py: the level shifter mirrored about its middle, the kit's sg13g2_inv_1 on its own VDDL well |
| core_ab (the variant's) | 240.5 x 153.9 | layout/core_ab.py: the first stage as core.py draws it, a column of MIM blocks (Cy's two parts, Cc, the vbp and stack capacitors), the class-AB control in PMOS rows over NMOS rows with each floating device beside its stack's copy |

Each block has its own picture in doc/ (core_layout.png, bias_layout.png, power_down_layout.png,
core_ab_layout.png). The variant is not assembled as a macro layout and has no LEF yet.

## Results

Figures are from CI of commit 78071b2 on 2026-12-25 (`make test` in a fresh clone with an empty HOME),
from the spec/values.csv of its five `signoff run`s. "Extracted" means every analog block (bias, core and
power_down) from its own layout, without the straps between them, which only macro.toml simulates. Worst is
the worst over the listed corners and conditions; every corner is tt, ss_cold, ss_hot, ff_cold and ff_hot.
The datasheet (doc/datasheet.md) holds the same run's least, typical and greatest figure of every row.

| row | limit | worst | where | at tt | source |
|---|---|---|---|---|---|
| dc_gain | >= 70 dB | 96.2 dB | ss_hot | 98.1 dB | extracted, every corner |
| ugf (20 pF) | >= 3 MHz | 3.76 MHz | ss_hot | 4.73 MHz | extracted, every corner |
| phase_margin (2, 5, 20 pF) | >= 55 deg | 62.5 deg | ff_cold, 20 pF | 75.7 / 74.1 / 66.3 deg | extracted, every corner |
| ready_time (VDDA 2.5, 3.6 V) | <= 10 us | 8.49 us | every corner | 8.49 us | extracted, sequencer cosimulated |
| ready_error (VDDA 2.5, 3.6 V) | <= 1 mV | 0 mV | every corner | 0 mV | extracted, sequencer cosimulated |
| pd_current (3.6 V, VDDL on and absent) | <= 200 nA | 12.8 nA | ff_hot, VDDL on | 0.05 nA | extracted, every corner |
| offset_sigma (40 fixed seeds) | <= 2.5 mV | 1.45 mV | tt | 1.45 mV | extracted, mismatch models |
| quiescent (3.3 V, 27 C) | <= 420 uA | 373.1 uA | tt | 373.1 uA | extracted |
| settling (1 V, both edges, 20 pF) | <= 1.5 us | 0.29 us | tt | 0.29 us | extracted |
| follow_range (0.3 V to VDDA - 1.3 V) | <= 3 mV | 0.69 mV | ff_cold | 0.45 mV | extracted, every corner |
| startup_time (tramp 0, 1 us, 100 us; every line) | <= 5 us | 3.91 us | ss_cold, tramp 0 | 2.93 us | extracted, every corner |
| startup_current | >= 1 uA | 6.88 uA | ss_cold | 10.09 uA | extracted, every corner |
| gmid_tables | <= 2 % | 0.389 % | tt | 0.389 % | ngspice against the tables |
| noise at 10 kHz (stretch) | <= 25 nV/rtHz | 55.0 nV/rtHz, unmet | tt | 55.0 nV/rtHz | extracted, .noise |
| psrr at 100 kHz (stretch) | >= 40 dB | 59.1 dB | ff_cold | 65.5 dB | extracted, every corner |
| model_pm (2 and 20 pF) | <= 5 deg | 0.53 deg | ff_cold | 0.42 deg | model against the extracted core, every corner |
| logic_bench | 0 | 0 failures | | | RTL in Icarus |
| logic_reset | 0 | 0 unknown outputs | | | RTL in Icarus |
| logic_slack (slow and fast, 5 % derate) | >= 0 ns | 0.102 ns | hold, fast corner | | routed, OpenROAD |
| logic_route | 0 | 0 violations | | | routed, OpenROAD |
| core_pm (core alone, 2 and 20 pF) | >= 55 deg | 62.5 deg | ff_cold, 20 pF | 75.7 / 66.3 deg | extracted core, schematic bias |
| bias_start (bias alone) | <= 5 us | 3.89 us | ss_cold, tramp 0 | 2.91 us | extracted bias, every corner |
| pd_block_current (power_down alone, 3.6 V) | <= 200 nA | 0.34 nA | ff_hot, VDDL on | 0.014 nA | extracted power_down, every corner |
| macro_pm (whole macro, 2 and 20 pF) | >= 55 deg | 62.5 deg | ff_cold, 20 pF | 75.7 / 66.3 deg | extracted macro with its straps, every corner |
| pd_out_leakage (project) | <= 1000 nA | 14.3 nA | ff_hot, VDDL absent | 4.0 nA | extracted, every corner |
| small_step_overshoot (project, 2 pF) | <= 10 % | 0.80 % | ff_hot | 0.17 % | extracted, every corner |
| offset_sigma_corners (project, 40 seeds) | <= 2.5 mV | 1.50 mV | ss_hot | | extracted, ss_hot and ff_cold |
| iref_spread (project, 40 seeds) | <= 3 % | 1.92 % | tt | 1.92 % | extracted, mismatch models, read through a sensor copy |
| wake_glitch (project, VDDA/2, 2 pF, after power-up) | <= 250 mV | 244.5 mV | ss_hot, 3.6 V | 235 / 228 mV | extracted, every corner |
| ready_lines (project) | <= 2 % | 1.5e-5 % | ss_cold, 2.5 V | 1.0e-5 % | extracted, every corner |
| entry_glitch (project, VDDA/2, 2 pF) | <= 200 mV | 193.1 mV | tt, 3.6 V | 125 / 193 mV | extracted, every corner |
| gain_range_ends (project, 0.3 V and VDDA - 1.3 V) | >= 70 dB | 83.1 dB | ff_hot, 0.3 V | 91.2 / 97.7 dB | extracted, every corner |

The least gain margin is 13.40 dB at mid-supply and 13.16 dB over the input range (ff_cold, 20 pF, the
loop bench's post.log in the same CI), and the largest load that keeps 55 deg at every corner
is 30 pF (`make loads`, doc/loads.md). Outside the locked corners, the crossings of the specification's
ranges are in doc/crossings.md. The gm/ID tables' known-answer test (`python3 tools/gmid.py check`)
compares the tables with ngspice's operating point of one sg13_hv_nmos at W = 7.3 um, L = 1.3 um,
VGS = 0.93 V, VDS = 1.37 V, VBS = -0.21 V, every value off the sweep grid: gm 0.389 %, Cgg 0.099 %, Cgd
0.124 %, with Cgd as PSP prints it (doc/design.md).

### The class-AB variant

Figures from `signoff run signoff/liege_buffer_ab.toml` and `signoff run signoff/core_ab.toml` at commit
6fe3a3a, and again at d682699, which added ab_out_quiescent_corners and gave every other figure the same;
every block extracted (the same tables in doc/datasheet.md, with the hand estimates beside them in
doc/design.md). 1 kOhm and 20 kOhm are returned to mid-supply.

| row | limit | worst | where | at tt | source |
|---|---|---|---|---|---|
| ab_dc_gain (20 pF, 1 kOhm / 20 kOhm) | >= 70 dB | 75.3 / 99.8 dB | ss_hot | 78.7 / 103.0 dB | extracted, every corner |
| ab_ugf (20 pF, 1 kOhm / 20 kOhm) | >= 3 MHz | 3.56 / 4.25 MHz | ss_hot | 4.60 / 5.33 MHz | extracted, every corner |
| ab_phase_margin (2 and 20 pF, 1 kOhm and 20 kOhm) | >= 55 deg | 66.0 deg | ff_hot, 20 pF \|\| 20 kOhm | 68.8 to 75.5 deg | extracted, every corner |
| ab_follow_range (0.3 V to VDDA - 1.3 V, 1 kOhm / 20 kOhm) | <= 3 mV | 0.48 / 0.46 mV | ff_cold | 0.27 / 0.25 mV | extracted, every corner |
| ab_idle_current (least current of the idle output device) | >= 10 % | 42.7 % | ff_hot | 45.5 % | extracted, every corner |
| ab_out_quiescent_spread (40 seeds) | 63.9 to 217.1 uA | 112.4 to 144.0 uA | tt | 127.7 uA nominal | extracted, mismatch models |
| ab_out_quiescent_corners (no mismatch) | 63.9 to 255.4 uA | 69.5 / 203.8 uA | ss_cold / ff_hot | 127.7 uA | extracted, every corner |
| ab_quiescent (3.3 V, 27 C) | <= 420 uA | 321.0 uA | tt | 321.0 uA | extracted |
| ab_thd (1 Vpp, 10 kHz, 1 kOhm \|\| 20 pF) | <= -60 dB | -80.1 dB | tt | -80.1 dB | extracted |
| ab_pd_current_light / _heavy (3.6 V, VDDL on and absent) | <= 200 nA | 9.3 / 9.5 nA | ff_hot, VDDL absent | 0.06 nA | extracted, every corner |
| ab_entry_glitch_light / _heavy | <= 200 mV | 109.9 / 18.7 mV | ff_hot / ss_hot, 3.6 V | 82 / 15 mV | extracted, every corner |
| ab_wake_glitch_light / _heavy (after power-up) | <= 250 mV | 202.6 / 90.4 mV | ff_hot / ff_cold, 3.6 V | 193 / 68 mV | extracted, every corner |
| ab_ready_time, ab_ready_error (20 pF \|\| 1 kOhm) | <= 10 us, 1 mV | 8.49 us, 0 mV | every corner | 8.49 us, 0 mV | extracted, sequencer cosimulated |
| core_ab_pm (core alone, 2 and 20 pF, 1 kOhm and 20 kOhm) | >= 55 deg | 66.0 deg | ff_hot, 20 pF \|\| 20 kOhm | 68.8 to 75.5 deg | extracted core_ab, schematic bias |

"Light" is 2 pF || 20 kOhm and "heavy" 20 pF || 1 kOhm, each at both supply ends with the input at
mid-supply. The variant's offset, noise, supply rejection and start-up run outside CI (`make ab-rest`,
doc/ab_rest.md): offset sigma 1.54 mV, noise 55.0 nV/rtHz (the stretch row unmet as for the class-A macro),
supply rejection 60.6 dB at worst, start-up 2.87 us at worst.

## Commands

- `make` builds from source (the sequencer's Icarus image for d_cosim, every block's GDS, the macro's GDS
  and LEF) and characterises
  every bench at tt with `signoff sim` (figures in build/tt/).
- `make test` is what CI runs: build, `pytest`, `signoff run` on each configuration in `signoff/` (the
  class-A macro's configuration beside the others, which run one after another; each one's output goes to
  build/signoff_logs/ and is printed in order), and `signoff/pending` printed. A FAIL or ERROR of signoff
  fails it.
- `make layout` draws the core, the class-AB core, the bias and power_down into build/gds/ from
  layout/core.py, core_ab.py, bias.py and power_down.py, which read every device's size from the
  schematics, and then assembles the macro with layout/liege_buffer.py. `make lef` writes the macro's LEF
  with Magic, and `make layout-png` renders the five pictures in doc/.
- `make bench B=loop C=ss_cold` runs one bench at one corner. `make pz` runs ngspice pz at tt on the
  model's equations of the extracted core (ngspice pz gives up on the transistors themselves) and fits
  poles and zeros to the loop sweeps (tools/pz_fit.py).
- `make loads` records the loop over 20 to 50 pF at every corner in doc/loads.md, and `make crossings` runs
  each block's short benches at the crossings outside the locked corners into doc/crossings.md. `make
  ab-rest` runs the class-AB variant's offset, noise, supply rejection and start-up rows at the five
  corners from ab/liege_buffer_ab_rest.toml into doc/ab_rest.md. None of these is part of CI.
- `make margins` tabulates vds - vdsat of the core's sinks, cascodes, mirror and driver at 0.3 V, VDDA/2 and
  VDDA - 1.3 V at every corner from the schematics (build/margins/margins.md, whose table is in
  doc/design.md). It is not part of CI.
- `make curves` runs the loop at tt and ff_cold, the step at tt and the wake-up at tt and 3.3 V, each into a
  folder of its own under build/curves/, and draws the datasheet's curves from them into doc/ with
  doc/curves.py. `make records` runs the model at tt and draws its noise spectrum from 1 Hz to 10 MHz
  against .noise and its settling against step size (python3 -m model.records). `make datasheet RUN="..."`
  writes the datasheet's table from the last signoff run's spec/values.csv. `make curves-ab` draws the
  class-AB variant's loop gain with 1 kOhm, output current and distortion curves. None of these is part of
  CI.
- `make flow` takes the sequencer through the kit's stock OpenROAD flow (flow/run.sh, about 75 s), and
  `python3 tb/run.py` runs its Icarus bench and reset test. Both are command benches of
  `signoff/liege_buffer.toml`, as is `python3 -m model`, the model.

The model uses numpy, scipy and control, all from PyPI (requirements.txt, installed by `make setup`).

CI is `.ci/run`: it installs its apt packages after `apt-get update`, then runs `make test`, which sets
the project up first. The last CI run, of commit b6921ac in a fresh clone with an empty HOME, took 1452 s
of `make test` on 8 cores: 272 tests passed in 14 s, and each configuration printed SIGNOFF PASS with
every planted fault caught. Its figures equal those that the tables name: CI of commit 78071b2 for the
class-A macro, and the signoff runs of commit 6fe3a3a for the variant. The clone's folder held no copy of
the locked files beside it, so each lock check printed N/A there; in the project's own checkout it passes. `make signoff` runs
liege_buffer.toml beside the six others, which run one after another, so the two groups share the cores.
Each configuration's wall time, and the time that signoff printed for each check (a configuration runs
some checks side by side, so they need not add up to the wall time):

| configuration | checks | wall time |
|---|---|---|
| liege_buffer.toml | spec 1066 s, faults 368 s | 1434 s, beside the others |
| bias.toml | lvs 1 s, pex 1 s, drc 10 s, spec 45 s | 45 s |
| core.toml | pex 2 s, lvs 3 s, drc 11 s, spec 22 s, faults 4 s | 28 s |
| core_ab.toml | pex 2 s, lvs 2 s, drc 11 s, spec 46 s | 47 s |
| liege_buffer_ab.toml | spec 937 s, faults 19 s | 956 s |
| macro.toml | lef 0 s, pex 3 s, lvs 3 s, drc 8 s, spec 24 s, faults 2 s | 27 s |
| power_down.toml | pex 0 s, lvs 0 s, drc 6 s, spec 25 s | 26 s |

Alone on the 8 cores, liege_buffer_ab.toml takes about 8 minutes (its signoff run at commit 6fe3a3a).

## Sign-off

The project needs the `signoff` command (`signoff help`), installed on the machine. Only the last line
SIGNOFF PASS is signed off, and the project writes none of the checks signoff makes. CI runs it whole on
seven configurations, each but liege_buffer_ab.toml including an equal copy of its locked limits file (the
variant's rows are the project's own, and no locked file holds them):

| configuration | kind | judges |
|---|---|---|
| liege_buffer.toml | models | every bench at its five corners with fixed-seed mismatch where a row asks for it, the three blocks from their extraction, the specification's rows and the project's, and the circuit faults of tests/faults/ planted in a copy |
| core.toml | analog | the drawn core alone: DRC in the kit's KLayout decks, LVS with Magic and netgen, extraction, the row core_pm and a planted layout fault |
| bias.toml | analog | the drawn bias alone: DRC, LVS, extraction and the row bias_start |
| power_down.toml | analog | the drawn power_down alone: DRC, LVS, extraction and the row pd_block_current |
| macro.toml | analog | the assembled macro, flattened: DRC, LVS against spice/liege_buffer.spice, extraction with the straps, the LEF, the row macro_pm and a planted swap of two bias straps |
| liege_buffer_ab.toml | models | the class-AB variant at its five corners with ab = 1: the loop, follow range, idle current, quiescent, the output stage's quiescent at each corner and over 40 seeds, THD, power-down current and the entry, wake-up and READY rows at both loads, every block from its extraction, and a planted circuit fault |
| core_ab.toml | analog | the drawn class-AB core alone: DRC, LVS, extraction and the row core_ab_pm |

Eight faults are planted: startup_kick_cut (the start-up kick disabled after power-down, DR-7; at ff_hot the
multiplier starts without the kick, so it is caught at the other four corners), ls_pulldown_open (a
level-shifter pull-down open, DR-4), y_clamp_to_out (a powered-down output that is not high-impedance,
carried into the layout so that LVS stays clean), cc_half_area (Cc entered at half its width, which moves
the model's phase margin with the transistors', caught by phase_margin), ready_early (the sequencer's
terminal count one short, caught by logic_bench) and, in core.toml, pair_drain_to_xb (one inp quarter's
drain drawn on the inn side, caught by LVS) and, in macro.toml, bias_straps_swapped (vbn and vbnc swapped
at the bias end, caught by LVS), and, in liege_buffer_ab.toml, float_gate_wrong_stack (the floating NMOS's
gate on the PMOS stack, caught by ab_idle_current). startup_kick_cut, ls_pulldown_open and
float_gate_wrong_stack are carried into the layout, since the blocks are drawn, so that LVS stays clean
and the benches catch them.

## Not met, and why

Every item is a row of `signoff/pending`, which CI prints:
- The two kit rules that the specification asks the project to measure (LU.b, and the wide-metal spacing
  M1.e/f, M2.e to M5.e/f, TM2.bR) get no checker of the project's: they are in the kit's KLayout deck that
  signoff's drc runs on every drawn block and on the macro; the core's script meets them by construction
  (substrate-tie rings round every NMOS group, 2 um supply trunks).
- Unmet and listed: the stretch row noise (55.0 nV/rtHz against 25; the folding sinks make 70 % of it,
  doc/design.md). Three recorded attempts reached 22.4 to 22.8 nV/rtHz with a longer-sink, higher-gm1 core,
  but each broke another row or budget (doc/failures.md), so the binding rows win.
- Unmet and listed: the class-AB variant's target of zeta >= 0.5 for its second pole pair, 0.47 at
  2 pF || 20 kOhm at tt (pz fit of `signoff sim signoff/liege_buffer_ab.toml loop` at commit 0aa43f3); the
  attempts are in doc/failures.md.
- Failing, not mended: waking from a long power-down moves out 717 mV against the wake_glitch row's 250 mV
  (R-18, ss, 3.6 V, -40 C, input at VDDA - 1.3 V).
- Not built yet, a row each with its finding (doc/design_review.rst): an output current limit
  (R-17, CL-1), the crossings with the drawn blocks and the glitch rows (R-14), analog pins in the LEF
  (R-15), the glitch rows under mismatch (R-16), a low-noise core behind a new entry and release order
  (LN-1, LN-2), and a Verilog-A macro-model (MM-1, MM-2).

Written down, not counted: ngspice pz gives up on the transistor netlist, so the poles and zeros come from
ngspice pz on the model's equations of the extracted core (`make pz`). The kit's KLayout deck, run by hand
on the sequencer's routed GDS, flags 15 density and fill-coverage rules taken over the whole block; they
are chip-level rules that the chip's fill meets, and the row logic_route counts the router's DRC and
antenna violations (doc/design.md).

The kit's Magic extraction counts every transistor's gate area as poly to substrate on top of the model's
gate capacitance, so gate nets read a little high in the extracted figures (doc/design.md).
