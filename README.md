# liege-buffer

The unity-gain output buffer macro of a microcontroller family on IHP SG13G2: it drives the on-chip ADC
inputs and analog pins from a 2.5 to 3.6 V analog supply between -40 and 125 C, with a power-down state
and a defined wake-up from the 1.2 V logic. Headline: 3 MHz unity-gain frequency into 20 pF with at least
55 degrees of phase margin at every corner. Every analog device is sg13_hv (3.3 V thick oxide); resistors
and capacitors are the kit's rppd and cap_cmim.

This is the first step: the whole buffer at transistor level, every row of the specification with its
bench, run at every corner on the schematic with estimated wire loads. The core is not drawn yet.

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
`cs_stage`, `core`, `level_shift`, `power_down`, and the top `liege_buffer`), `benches/` plain ngspice decks,
`rtl/` the sequencer, `tools/` the gm/ID tables and the loop measurements, `signoff/` the sign-off
configuration and the pending list, `tests/` (`faults/` planted bugs, `cases/`, `fixtures/`), `docs/`
design notes with hand estimates (`design.md`), the review table (`review.md`) and the failures
(`failures.md`).

## Results

All figures are from the CI run (`make test`) of commit 935ab5e on 2026-12-25, on the schematic (no
figure here is extracted or from a model yet), from `build/signoff/liege_buffer/spec/values.csv`. Worst
is the worst over the listed corners and loads; "every corner" is tt, ss_cold, ss_hot, ff_cold, ff_hot.

| row | limit | worst | where | at tt | source |
|---|---|---|---|---|---|
| dc_gain | >= 70 dB | 92.7 dB | ff_hot | 95.4 dB | schematic, every corner |
| ugf (20 pF) | >= 3 MHz | 3.80 MHz | ss_hot | 4.80 MHz | schematic, every corner |
| phase_margin (2, 5, 20 pF) | >= 55 deg | 60.2 deg | ff_cold 20 pF | 76.8 / 74.8 / 64.5 deg | schematic, every corner |
| ready_time (VDDA 2.5, 3.6 V) | <= 10 us | 8.49 us | every corner | 8.49 us | schematic with the sequencer cosimulated |
| ready_error (VDDA 2.5, 3.6 V) | <= 1 mV | 0 mV (resolution 0.05 mV) | every corner | 0 mV | schematic with the sequencer cosimulated |
| pd_current (3.6 V, VDDL on and absent) | <= 200 nA | 21.4 nA | ff_hot, VDDL absent | 0.25 nA | schematic, every corner |
| offset_sigma (40 fixed seeds) | <= 2.5 mV | 1.61 mV | tt | 1.61 mV | schematic, mismatch models |
| quiescent (3.3 V, 27 C) | <= 420 uA | 321.4 uA | tt | 321.4 uA | schematic |
| settling (1 V, both edges, 20 pF) | <= 1.5 us | 0.34 us | tt | 0.34 us | schematic |
| follow_range (0.3 V to VDDA - 1.3 V) | <= 3 mV | 0.63 mV | ff_cold | 0.40 mV | schematic, every corner |
| startup_time (tramp 0, 1 us, 100 us) | <= 5 us | 1.40 us | ss_cold, tramp 0 | 1.02 us | schematic, every corner |
| startup_current | >= 1 uA | 6.94 uA | ss_cold | 10.11 uA | schematic, every corner |
| gmid_tables | <= 2 % | 0.389 % | tt | 0.389 % | ngspice against the tables |
| noise at 10 kHz (stretch) | <= 25 nV/rtHz | 55.0 nV/rtHz, unmet | tt | 55.0 | schematic, .noise |
| psrr at 100 kHz (stretch) | >= 40 dB | 59.1 dB | ff_cold | 66.4 dB | schematic, every corner |
| pd_out_leakage (project row) | <= 1000 nA | 18.6 nA | ff_hot | 4.1 nA | schematic, every corner |
| small_step_overshoot (project row, 2 pF) | <= 10 % | 0.48 % | ff_hot | 0.17 % | schematic, every corner |
| model_pm | <= 5 deg | not built | | | pending |
| logic_bench, logic_reset, logic_slack, logic_route | | not built | | | pending |

The gm/ID tables' known-answer test (`python3 tools/gmid.py check`, the row gmid_tables) compares the
tables with ngspice's operating point of one sg13_hv_nmos at W = 7.3 um, L = 1.3 um, VGS = 0.93 V,
VDS = 1.37 V, VBS = -0.21 V, every value off the sweep grid: gm 0.389 %, Cgg 0.099 %, Cgd 0.124 %. Cgd is
PSP's printed `[cgd]`, the intrinsic -dQg/dVd, kept with its sign (docs/design.md).

## Commands

- `make` builds from source (the sequencer's Icarus image for d_cosim) and characterises every bench at
  tt with `signoff sim` (figures in build/tt/).
- `make test` is what CI runs: build, `pytest`, `signoff run` on each configuration in `signoff/`, and
  `signoff/pending` printed. A FAIL or ERROR of signoff fails it.
- `make bench B=loop C=ss_cold` runs one bench at one corner; `make pz` fits poles and zeros to the loop
  sweeps at tt (tools/pz_fit.py; ngspice's pz can't serve on these devices).

CI is `.ci/run`: it installs what it uses (apt after `apt-get update`, pip from requirements.txt) and runs
`make test`. The last CI run, in a fresh clone with an empty HOME, took 91 s of `make test` on 8 cores.

## Sign-off

The project needs the `signoff` command (`signoff help`), installed on the machine: it runs the benches at
the five locked corners of `signoff/liege_buffer.limits.toml` (an equal copy of the locked file), with a
fixed-seed mismatch run for the offset, holds each figure to the specification, and plants the faults of
`tests/faults/` in a copy. Only its last line SIGNOFF PASS is signed off; today it prints SIGNOFF OPEN,
because the rows and parts in `signoff/pending` are not built yet. The project writes none of the checks
signoff makes.

## Not built yet, and why

Every item is a row of `signoff/pending`, which CI prints:
- The drawn core (gdstk, common-centroid pair), its DRC, LVS and extraction back into every bench, and
  `signoff/core.toml`: second step. Until then every figure is from the schematic with estimated wire loads.
- The crossings of the specification's ranges run once outside CI before the corners count as closed:
  second step.
- The Python model of errors and noise (row model_pm), the sequencer's self-checking bench and reset test
  (logic_bench, logic_reset), its OpenROAD flow (logic_slack, logic_route), the datasheet: third step.
- The planted faults still to come: one in the model's reach, one in the layout, one in the logic. Three
  circuit faults stand today: startup_kick_cut (DR-7), y_clamp_to_out (a powered-down output that leaks),
  ls_pulldown_open (DR-4).
- The two kit rules that the specification asks the project to measure (LU.b, and the wide-metal spacing
  M1.e/f, M2.e to M5.e/f, TM2.bR) get no checker of the project's: they are in the kit's KLayout deck that
  signoff's drc runs on every drawn block, and the layout script will meet them by construction.
- Unmet and listed: the stretch row noise (55.0 nV/rtHz against 25; the folding sinks make 70 % of it,
  docs/design.md), the damping budget of design review DR-1 (zeta 0.34 to 0.47 against 0.5, after three
  recorded attempts), the 10 dB gain-margin budget (9.55 dB at ff_cold, 20 pF; the phase-margin row passes),
  and ngspice's pz, which can't serve on the kit's OSDI devices.
