# liege-buffer: design notes

These notes explain the buffer as it is built, block by block, with the hand estimates beside the simulated
figures. Each figure names its run: "sim BENCH at C" is `signoff sim signoff/liege_buffer.toml BENCH
--corner C`, which now simulates every block from its extraction (before the bias and power_down were
drawn, they ran from their schematics with estimated wire loads); "CI" is `signoff run` as `make test` ran
it in a fresh clone of commit 2291b4c, with the core alone drawn, with every row's figure at each of its
corners in its spec/values.csv, and "CI of 78071b2" the same with every block drawn and the soft start of
vbp (R-9); "hand deck" is a plain ngspice deck in a designer's run folder, not committed; "the
characterisation" was `signoff sim signoff/liege_buffer.toml` of every bench at commit f6c2fd5, before the
NMOS cascodes were made shorter and wider (DR-1), and a figure that names it is of that circuit.

## How it works

The buffer is a two-stage amplifier closed as a follower outside the macro (out to inn). A PMOS-input
folded cascode (fc_stage) drives a class-A NMOS common-source stage with a PMOS current-source load
(cs_stage). The compensation capacitor Cc runs from out into xa, the source of the output-side NMOS
cascode. That node has an impedance of about 1/gmc, so the feedback current reaches y through the cascode
while the feed-forward path that makes the right-half-plane Miller zero gm2/Cc is gone, with no nulling
resistor. A second capacitor Cy from y to vss sets the damping of the pole pair that the indirect
compensation leaves. A constant-gm beta multiplier biases everything, and its unit device is a PMOS at
the input pair's current density, so gm1 tracks 1/R and the unity-gain frequency tracks 1/(R Cc).

In power-down (run low) the level shifter holds pd at VDDA and pd_b at 0. Clamps pull the PMOS gate lines
to VDDA and the NMOS gate lines, y and xa to vss, series switches open every bias branch, and out is
high-impedance. The sequencer wake_seq releases run through a two-flop synchroniser and raises READY 32
clock cycles later.

## Bias lines and unit devices

Every current in the buffer is a multiple of a 10 uA unit, and every device that carries it runs at its
line's unit density, so the replicas that make the cascode lines hold for every device.

| line | made by | unit device | density | feeds |
|---|---|---|---|---|
| vbn | NMOS diode of the multiplier | sg13_hv_nmos w=20u l=4u at 10 uA | 0.5 uA/um | folding sinks (6 units each), bias sinks |
| vbp | PMOS diode fed by a unit sink | sg13_hv_pmos w=40u l=4u at 10 uA | 0.25 uA/um | tail (3 units), cs_stage load (20 units) |
| vbnc | self-cascode replica of the unit sink | cascode w=10u l=1u per 10 uA | 1 uA/um | NMOS cascodes (shorter and wider, below) |
| vbpc | self-cascode replica of the unit source | cascode w=20u l=1u per 10 uA | 0.5 uA/um | PMOS cascodes |
| (multiplier) | beta multiplier, K = 4 | sg13_hv_pmos l=2u at 0.15 uA/um | 0.15 uA/um | the input pair runs at the same density |

The replicas set the unit sink and source at Vdsat + 0.1 V under their cascodes. The NMOS cascodes of the
core are shorter and wider than the replica's device (w=120u l=0.6u at 45 uA, gm/ID 20) for their gm, which
damps the second pole pair (DR-1). Their Vgs is lower than the replica's, so xa sits above the replica's
point, which gives the sinks more Vds and the cascodes less (follow prints both).

Current budget at tt, 3.3 V, 27 C:

| part | current (uA) |
|---|---|
| bias: multiplier 2 x 10, vbp, vbpc, vbnc branches 10 each, start-up pull-up 1.5 | about 51.5 |
| stage 1: tail 30, two mirror branches of 45 (the sinks carry 60 each) | 120 |
| stage 2: driver and load | 200 |
| level-shifter keeper (while running) | 1.5 |
| total | 372.7 (CI; limit 420) |

## Sizing: the gm/ID tables

`tools/gmid.py sweep` sweeps sg13_hv_nmos and sg13_hv_pmos (W = 10 um, L 0.4/0.45 to 8 um, VGS 0 to 3.3 V
in 25 mV, VDS 0.05 to 3.3 V in 50 mV, NMOS VSB 0 to 1.5 V in 0.3 V) and tabulates gm/ID, fT = gm/(2 pi Cgg,tot),
gm ro, ID/W, Cgg/W and Cgd/W. Known-answer test (row gmid_tables, `python3 tools/gmid.py check`): one
sg13_hv_nmos at W = 7.3 um, L = 1.3 um, VGS = 0.93 V, VDS = 1.37 V, VBS = -0.21 V (every value off the grid);
gm 0.389 %, Cgg 0.099 %, Cgd 0.124 %: err_pct 0.389 (sim gmid). Sign convention: the tables keep Cgd as
PSP prints `[cgd]`, the intrinsic -dQg/dVd (positive, about Cgg/2 at VDS = 0, about -0.1 fF in saturation at
the test bias); `[cgg]` and `[cgd]` leave out the overlaps, which the tables add as Cgg,tot and Cgd,tot.

Points the circuit uses (`python3 tools/gmid.py size`, tt 27 C):

| device | density | VGS | gm/ID (1/V) | fT (MHz) | gm ro |
|---|---|---|---|---|---|
| pmos l=2u (input pair, multiplier unit), \|VDS\| = 1 V | 0.15 uA/um | 0.771 | 11.3 | 45 | 1900 |
| nmos l=4u (unit sink, folding sinks), VDS = 0.5 V | 0.5 uA/um | 0.783 | 8.4 | 56 | 199 |
| nmos l=1u (vbnc replica's cascode), VDS = 0.5 V | 1 uA/um | 0.745 | 11.6 | 560 | 78 |
| nmos l=1u (core's NMOS cascodes), VDS = 0.5 V | 0.5 uA/um | 0.692 | 14.7 | 379 | 90 |
| pmos l=4u (unit source, mirror, loads), \|VDS\| = 0.5 V | 0.25 uA/um | 0.917 | 6.9 | 21 | 798 |

## bias: constant-gm beta multiplier

The multiplier has K = 4, and its unit device is a PMOS (w=66.8u l=2u in 8 fingers at 10 uA, 0.15 uA/um)
at the input pair's density, so gm1 follows 1/R (DR-10). By hand gm R = 2 (1 - 1/sqrt K) = 1 in strong
inversion and ln 4 = 1.39 in weak; from the unit's Vsg(10 uA) - Vsg(2.5 uA) = 98.6 mV, R = 9.86 kOhm.
R = 10.15 kOhm (rppd w=2u, 4 x 17.8 um) gives Iref = 10.07 uA at tt, and over the corners 6.91 uA at
ss_cold to 15.46 uA at ff_hot (startup in CI), against a strong-inversion
hand estimate of 5.8 to 18 uA. Its mismatch spread is 0.97 % (CI, 40 seeds at tt, read on xmn3 of the
schematic bias) and 1.92 % in CI of 78071b2, read through a sensor copy of the unit sink, whose own
mismatch adds to it.

vbp reaches its line through a filter that carries no DC and that a switch shorts once the line is up
(R-3, R-9). On wake-up the load current must rise slowly while y climbs from vss to the driver's threshold,
because stage 1 slews y at the tail current, and the tail and the load share vbp. It must also be settled
before READY. The soft start does this in three steps:

| step | what moves vbp | ends |
|---|---|---|
| 1 | a pull-down of up to 40 uA through the follower xpp, whose gate k sits two diodes (xka, xkb) under VDDA | by itself, where the load carries 1 to 2 % of its current |
| 2 | the 320 kOhm filter from the unit diode | when a quarter copy of the unit source (xsd2) reaches 7 % of its current |
| 3 | the unit diode through the bypass xmbb | settled |

Step 1 needs no comparator, so nothing races the pull-down. xka is short (2.5u/1u): a replica of the unit
source's length charged k so slowly at its 0.075 uA that step 1 took 1.7 us at ss_cold. k is held at VDDA
in power-down, since a floating k took its level from the capacitive division of the supply ramp, and
the drawn bias set it 0.23 V lower than the schematic did (hand decks at ss_hot, 3.6 V, doc/failures.md).
The steps trade wake-up time against wake_glitch along one line; the one built settles every line within
5 % 3.91 us after release at ss_cold and gives 244.5 mV at worst (ss_hot, 3.6 V), with every block drawn
and extracted (CI of 78071b2; doc/failures.md has the attempts). The vbnc replica is fed from a copy of
the unit device on na, so the NMOS cascodes are biased as soon as the multiplier runs; fed from vbp, vbnc
came up 0.8 us late at ss_cold and stage 1 had no cascodes while the load current rose.

Start-up from the clamped state (DR-7): a weak pull-up (two 0.3u/10u PMOS in series, 1.5 uA at tt) lifts
the detector node st while vbn is low, and the kick device pulls na down until the loop runs; the detector
then holds st under 25 mV. vbn, vbnc and vbpc settle in 0.16 to 0.60 us after release, and startup_time,
which reads every line through a copy of its unit device (benches/lines.inc), is set by vbp (above; CI of
78071b2, tramp 0). Note that at ff_hot the multiplier also starts without the kick (13.6 uA at tramp = 0
with the kick cut, a hand copy of the planted fault startup_kick_cut), so that fault is caught at four of
the five corners.

## The amplifier: fc_stage, cs_stage and core

The tail is three unit sources (30 uA) and each side of the pair is four w=25u l=2u quarters at the
multiplier's unit density. The folding sinks carry 60 uA (15 from the pair and 45 for the branch) and the
PMOS cascode mirror, with its input on the inn side, carries 45 uA a branch, so both halves of gm1 reach y.
The driver is w=70u l=1u at 200 uA (2.9 uA/sq), which puts y at 0.85 V, and its load is 20 unit sources.

Operating point of the extracted core at tt (the model bench's role table, `signoff sim
signoff/liege_buffer.toml model --corner tt` at commit 68fb13b): gm1 = 171.2 uS a side (16 fingers at 15.2
uA); gmc = 0.875 mS plus gmb 0.198 mS (xm5 at 43.3 uA, 5.1 gm1); gm2 = 1.590 mS (xm11 at 203 uA, Cgg 0.22
pF); Cc = 5.41 pF (60 x 60 um MIM); Cy = 2.17 pF MIM plus 0.35 pF of devices and extracted wiring at y,
2.52 pF; xa carries 0.33 pF besides Cc.

Poles and zeros: the closed forms (with gmc, and with gmc + gmb), beside ngspice pz on the model's equations
of the extracted core at tt and beside the rational fit of the loop sweep. ngspice pz gives up on the
transistors themselves (doc/failures.md), so `make pz` writes the model's small-signal equations (every
capacitance and conductance of the extracted core at its operating point, the bias lines held at AC ground)
as a linear netlist of controlled sources and runs pz on the open loop, inn driven and a copy of inn's
capacitance on out. Its roots match the eigenvalues of the same equations within 0.0003 %, and the
equations reproduce the transistors' phase margin within 0.6 deg (the model's section). The fit is
tools/pz_fit.py on the loop sweeps of the same `make pz` (fit error 0.22 to 1.3 % up to 100 MHz), which
places the pair less well than pz does.

| quantity | hand | ngspice pz on the model's equations (make pz at commit 68fb13b) | fit at tt (the same make pz) |
|---|---|---|---|
| GBW = gm1/(2 pi Cc) | 5.04 MHz | | |
| dominant pole GBW/A0 | 62 Hz at 98.2 dB | 61.0 Hz | |
| second pair at 20 pF: wn = sqrt(gm2 gmc/(Cy CL)), zeta = (CL + Cc)/(2 Cc) sqrt(gmc Cy/(gm2 CL)) | 26.4 to 29.3 MHz, 0.62 to 0.69 | 28.18 MHz, 0.686 | 25.8 MHz, 0.578 |
| second pair at 5 pF | 52.8 to 58.5 MHz, 0.51 to 0.56 | 52.10 MHz, 0.543 | 47.6 MHz, 0.462 |
| second pair at 2 pF | 83.6 to 92.6 MHz, 0.57 to 0.63 | 72.47 MHz, 0.553 | 69.6 MHz, 0.516 |
| mirror pole and its zero | about 10 and 20 MHz | real pole at 12.49 MHz, real zero at 19.49 MHz | real pole at 11.3 to 11.8 MHz, real zero at 19.9 to 22.3 MHz |
| left-half-plane zero gmc/Cc | 25.7 to 31.6 MHz | none between 19.5 and 56.0 MHz | real zeros at 40 to 45 MHz |
| zero pair +-sqrt(gm2 gmc/(Cy Cc)) from the half of gm1 that enters at xa | 50.8 to 56.3 MHz, one root in the right half-plane | real zeros at 56.87 MHz (right half-plane) and 55.99 MHz | complex right-half-plane pair at 47.0 MHz |
| a real pole at every load | | 58.8 to 58.9 MHz | |
| vbp filter (200 kOhm with the line's gates, before R-9) | about 50 kHz | not in the model (bias lines at AC ground) | pole-zero doublet at 62 to 70 kHz; since R-9 the bypass shorts the filter while running |
| Miller zero gm2/Cc | absent with indirect compensation | absent | absent |

The pair's zeta from pz is 0.553, 0.543 and 0.686 at 2, 5 and 20 pF, over the 0.5 budget of DR-1 since the
cascodes were made shorter and wider (doc/failures.md), and wn stays at least 5.9 times the unity-gain
frequency. The fit reads 0.462 at 5 pF: it places the pair less well, and the budget is judged on pz. The
margins are what the rows judge. On the extracted core (CI) the least phase margin is 62.5 deg and the least
gain margin 13.41 dB, both at ff_cold with 20 pF; at tt they are 75.7, 74.2, 66.4 deg and 18.04, 17.02,
14.35 dB at 2, 5 and 20 pF. The DC gain is 96.2 dB at least (ss_hot).

Settling (CI, tt, 1 V both edges, 20 pF || 20 kOhm): 0.29 us to 1 mV. By hand the slew
rate is I_tail/Cc = 30 uA/5.41 pF = 5.5 V/us (simulated 5.0 V/us), so 0.8 V of slew takes 0.16 us, then
about four time constants of 1/(2 pi ugf) = 34 ns. Offset (CI, 40 fixed seeds at tt): sigma 1.21 mV
against a hand estimate of about 1.45 mV, mostly the folding sinks, whose gm adds to the pair's as
gm_s/gm1 = 2.9.

## The drawn core

`layout/core.py` draws the core with gdstk and reads every device's W, L and ng from the core's schematics,
so a resize needs no edit of the placement (`make layout` writes build/gds/core.gds; `make layout-png` the
picture below). The first stage is one column: the mirror rows (ABAB over BABA), the PMOS cascodes, the
tail, the input pair's eight quarters in two rows (ABBA over BAAB) with a dummy at each end of each row in
one n-well tied to the tail, then the NMOS cascodes with both clamps, and the folding sinks interdigitated.
Cy stands on the vss strap in the middle column with Cc above it; Cc's top plate (TopMetal1) goes to xa
and its bottom plate (Metal5) to out. The output load (eight rows) and the driver sit in the right column
beside the out port. Substrate-tie rings surround both NMOS groups, so every N+ area lies within 20 um of a
tie (LU.b), and the supplies run as 2 um Metal4 trunks into Metal5 straps.

The core is 220.6 x 176.6 um (core.area_um2 = 38965 um2, inside the 250 x 200 um budget), clean in the
kit's KLayout DRC and matched by netgen (CI, signoff/core.toml). Extracted capacitance per net
(build/signoff/core/netlists/core.spice of CI, every capacitor on the net summed):

| net | extracted | largest parts |
|---|---|---|
| xa | 79.7 fF | vss 25.3, y 11.3, vbn 10.4, inp 8.2 |
| y | 68.9 fF | vss 29.3, xa 11.3, out 5.3, pd 4.9 |
| mi | 235.8 fF | vdda 177.5 |
| out | 140.0 fF | vbp 61.1, vss 43.2, vdda 25.0 |

The kit's Magic extraction rules count the gate area of every transistor as poly to substrate, about
87 aF/um2 and 44.5 aF/um of perimeter, on top of the model's own gate capacitance. Gate nets therefore read
high (most of mi's 236 fF, and vbp's 538 fF), so the extracted figures are a little pessimistic. On xa and
y the effect is small: the extracted core moves the phase margin by less than 0.2 deg and the gain margin
by less than 0.1 dB against the schematic with its estimated wire loads (sim loop with and without
--schematic at tt and ff_cold, before the bias repairs).

![core layout](core_layout.png)

## The drawn bias, power_down and macro

The bias and power_down are drawn like the core, by short gdstk scripts that read every size from the
schematics and share the row, contact and rail helpers of layout/draw.py. In the bias the soft start
decides most of the layout. Its nodes k, pf1, bz and bb are slow and high-impedance, so they take the tracks
nearest their devices and the narrow devices sit at the track side of their rows. 13 fF on bz at first cost
0.3 us of start-up, and a floating k took its power-down level from the capacitive division of the supply
ramp, which is why xkh now holds it at VDDA (doc/failures.md). power_down keeps the kit inverter's VDDL
well about 7.5 um from the VDDA well (layout/power_down.py), and every row has its own tap rail.

The macro places the blocks so that the bias's and power_down's port stubs face a channel, and eight
fixed lanes 2 um apart carry the bias lines, pd, pd_b and run into the core on Metal4 and Metal3. A vss
shield lane separates pd, pd_b and run from the bias lines, and two more shield inp and inn. The straps
add 10.7 to 16.8 fF to each bias line (README). liege_buffer.toml simulates the blocks from their own
extraction, without the straps; macro.toml judges the follower's phase margin with them (row macro_pm).

## Corners, mismatch and crossings

DR-10: the unity-gain frequency at 20 pF over the corners (CI), with R of the bias
from the kit's rppd corners (x1.1 wcs, x0.9 bcs) and temperature coefficients (170 ppm/K, 0.4 ppm/K2) and
Cc x1.1 at wcs and x0.9 at bcs:

| corner | ugf (MHz) | R (kOhm) | Cc | ugf R Cc against tt |
|---|---|---|---|---|
| tt | 4.73 | 10.15 | 1.0 | 0 |
| ss_cold | 3.92 | 11.05 | 1.1 | -0.7 % |
| ss_hot | 3.76 | 11.38 | 1.1 | -1.9 % |
| ff_cold | 5.88 | 9.05 | 0.9 | -0.2 % |
| ff_hot | 5.57 | 9.32 | 0.9 | -2.6 % |

So ugf R Cc stays within +/-5 % and ugf is at least 3.5 MHz at both slow corners.

Mismatch past typical (CI, 40 fixed seeds each): offset sigma 1.25 mV at ss_hot and
1.15 mV at ff_cold, and the reference current's sigma/mean 0.97 % at tt (iref bench), each held by a
project row.

The crossings of the specification's ranges that the locked corners leave out (slow and cold at 3.6 V,
fast and hot at 2.5 V, sf and fs at both supply ends, passives against transistors) are in
doc/crossings.md, and the largest capacitive load that keeps 55 deg at every corner is in doc/loads.md.

## Gain over the input range

The loop gain is lowest at the bottom of the input range. With the input at 0.3 V the driver xm11 has
0.3 V across it and sinks the load's 75 uA on top of the load source's current, 387 uA in all at ff_hot.
Its output conductance rises from 14 uS at mid-supply to 298 uS there, so the second stage's gain
gm2/(gds11 + gds12 + 1/20 kOhm) falls from 28.6 to 13.9 dB, and the loop gain with it (hand deck at ff_hot,
a copy of the margins bench that prints xm11's gm and gds). At the top of the range the output-side NMOS
cascode xm5 has the least room, because y sits one driver Vgs above vss while vbnc holds xa.

Loop gain at the two ends and at mid-supply, 20 pF || 20 kOhm to mid-supply (sim loop at each corner,
commit e23c861, extracted core). The row gain_range_ends holds both ends to 70 dB, as dc_gain holds the
middle.

| corner | gain at 0.3 V (dB) | at VDDA/2 (dB) | at VDDA - 1.3 V (dB) | ugf at 0.3 V (MHz) | phase margin at 0.3 V / VDDA - 1.3 V (deg) |
|---|---|---|---|---|---|
| tt | 91.2 | 98.1 | 97.7 | 4.62 | 68.3 / 65.7 |
| ss_cold | 93.5 | 96.5 | 96.5 | 3.90 | 70.6 / 68.8 |
| ss_hot | 85.3 | 96.2 | 96.3 | 3.57 | 70.3 / 69.2 |
| ff_cold | 93.8 | 98.4 | 97.7 | 5.82 | 65.2 / 61.2 |
| ff_hot | 83.1 | 96.9 | 96.1 | 5.15 | 65.1 / 62.4 |

So the gain is 83.1 dB at worst (ff_hot, 0.3 V), 13 dB over the limit. Note that the phase margin at the
top of the range (61.2 deg at ff_cold) is a little under the 62.5 deg that phase_margin reads at
mid-supply.

Saturation margin vds - vdsat in mV (PSP's vsat) of the sinks, cascodes, mirror and driver, at 0.3 V,
VDDA/2 and VDDA - 1.3 V, in the follower into 20 kOhm to mid-supply (`make margins` at commit e23c861,
schematics of every block):

| device | role | tt | ss_cold | ss_hot | ff_cold | ff_hot | least |
|---|---|---|---|---|---|---|---|
| xm3 | folding sink, output side | 162 / 162 / 161 | 118 / 118 / 118 | 194 / 193 / 193 | 150 / 149 / 148 | 242 / 241 / 240 | 118 (ss_cold, VDDA/2) |
| xm4 | folding sink, mirror side | 181 / 181 / 181 | 126 / 126 / 126 | 202 / 202 / 202 | 172 / 172 / 172 | 266 / 266 / 266 | 126 (ss_cold, VDDA/2) |
| xm5 | NMOS cascode, output side | 418 / 361 / 347 | 552 / 508 / 511 | 327 / 273 / 276 | 444 / 388 / 369 | 216 / 144 / 125 | 125 (ff_hot, VDDA - 1.3 V) |
| xm6 | NMOS cascode, mirror side | 1885 / 1885 / 1885 | 1154 / 1154 / 1154 | 964 / 964 / 964 | 2276 / 2276 / 2276 | 2042 / 2042 / 2042 | 964 (ss_hot, VDDA/2) |
| xm9 | PMOS cascode, mirror input | 433 / 433 / 433 | 603 / 603 / 603 | 308 / 308 / 308 | 485 / 485 / 485 | 187 / 188 / 188 | 187 (ff_hot, 0.3 V) |
| xm10 | PMOS cascode, output side | 1917 / 1975 / 1989 | 1212 / 1256 / 1254 | 952 / 1006 / 1004 | 2337 / 2395 / 2414 | 2035 / 2108 / 2127 | 952 (ss_hot, 0.3 V) |
| xm7 | mirror source, input side | 104 / 104 / 104 | 76 / 76 / 76 | 124 / 124 / 124 | 94 / 94 / 94 | 152 / 151 / 151 | 76 (ss_cold, VDDA/2) |
| xm8 | mirror source, output side | 106 / 106 / 106 | 77 / 77 / 77 | 125 / 125 / 125 | 96 / 96 / 96 | 154 / 154 / 154 | 77 (ss_cold, VDDA/2) |
| xm11 | driver | 54 / 1432 / 1789 | 104 / 1077 / 1026 | -3 / 974 / 923 | 85 / 1615 / 2124 | -30 / 1506 / 2015 | -30 (ff_hot, 0.3 V) |
| xm12 | driver's load | 2790 / 1441 / 1091 | 2042 / 1092 / 1142 | 1929 / 979 / 1029 | 3129 / 1629 / 1129 | 3008 / 1508 / 1008 | 979 (ss_hot, VDDA/2) |

The driver is the one device that leaves saturation, by 30 mV at ff_hot and 3 mV at ss_hot, both at 0.3 V.
We tried three wider drivers at ff_hot. Each was drawn by layout/core.py and run on the extracted core
(sim loop at ff_hot on copies of cs_stage.spice at commit e23c861, not committed), and its margins come
from `make margins` on the same copy:

| xm11 | gain at 0.3 V / VDDA/2 / VDDA - 1.3 V (dB) | phase margin, 20 pF (deg) | xm11 margin at 0.3 V (mV) | xm5 margin at VDDA - 1.3 V (mV) |
|---|---|---|---|---|
| w=70u ng=7 (built) | 83.1 / 96.9 / 96.1 | 63.1 | -30 | 125 |
| w=100u ng=10 | 85.6 / 95.8 / 94.7 | 64.3 | 10 | 69 |
| w=120u ng=12 | 86.4 / 94.9 / 93.5 | 64.8 | 28 | 43 |
| w=140u ng=14 | 86.8 / 93.8 / 92.2 | 65.2 | 41 | 23 |

Twice the width puts the driver 41 mV into saturation and lifts the second stage's gain at 0.3 V from 13.9
to 21.0 dB. Its lower Vgs takes y down with it, though, and xm5's gds at mid-supply rises from 24 to 44 uS
(the same hand deck), so the loop gains 3.7 dB at 0.3 V and loses 3.2 dB at mid-supply and 3.9 dB at the
top. Because one Vgs sets the room of both the driver and xm5, no width brings back the gain at both ends.
The driver stays at w=70u, and the datasheet states the gain at the ends of the range (review case R-10).

## Power-down and wake-up

The level shifter turns run (VDDL) into pdl and pdl_b on VDDA. Its latch is long weak PMOS in two-high
stacks against two-high HV NMOS pull-downs, which sink 29 uA at ss, -40 C and VDDL 1.08 V, 3.4 times the
pull-ups (DR-6, hand deck). Without VDDL both pull-downs are off, so an always-on pull-up on pdl (two
0.3u/10u PMOS, 1.5 uA at tt, only while pdl is low) leaves pdl = VDDA as the one state, and an NMOS gated
by pdl pulls pdl_b low once pdl is high. Neither fights the latch while running, which is what let the
operating point converge (R-2): the first keepers pulled pdl_b 0.1 V under VDDA, the simulator's gmin steps
pulled it further, and the bias fell into its zero-current state.

Every line is driven from pdl, which the pull-down stack holds hard while running. On entry the order is
the load first, then the clamps (R-7):

| step | what moves | when (after run falls) |
|---|---|---|
| 1 | eb follows pdl | 20 to 60 ns |
| 2 | a weak clamp (15 to 46 uA) lifts vbp to within 0.3 V of VDDA, so the cs_stage load fades while the follower still drives out | 0.15 to 0.5 us |
| 3 | pd rises through a weak two-high pull-up into 1.5 pF and clamps y, xa, vbn and vbnc | 0.5 to 2.6 us |
| 4 | pd_b follows pd and clamps vbp and vbpc hard and opens the bias switches | just after pd |

On wake-up eb, pd and pd_b all move within 40 ns of run (hand deck of the five corners). What is left of
each excursion comes from the core. At wake-up y starts from vss, and out pays through Cc the charge that
Cy needs to reach the driver's threshold, roughly Cy Vgs/Cc = 0.3 V before the loop takes over. At entry
xa's step of about 0.3 V to vss reaches out as Delta V Cc/(Cc + CL), up to 0.22 V at 2 pF. The rows
wake_glitch and entry_glitch hold what the order reached, at the input level and load where each is worst
(VDDA/2, 2 pF, found over 0.3 V to VDDA - 1.3 V and 2 to 20 pF):

| corner | wake_glitch_mv at 2.5 / 3.6 V | entry_glitch_mv at 2.5 / 3.6 V | with the 200 kOhm filter (CI), wake / entry | before the reorder, wake / entry |
|---|---|---|---|---|
| tt | 235 / 228 | 125 / 193 | 208 / 190, 126 / 193 | 973 / 346 |
| ss_cold | 240 / 230 | 136 / 185 | 233 / 210, 136 / 185 | 892 / 268 |
| ss_hot | 241 / 244 | 91 / 172 | 204 / 197, 93 / 173 | 927 / 792 |
| ff_cold | 217 / 196 | 143 / 191 | 202 / 170, 144 / 191 | 992 / 210 |
| ff_hot | 184 / 175 | 111 / 179 | 152 / 134, 109 / 180 | 1014 / 692 |

The first columns are from CI of 78071b2, with the soft start of vbp (R-9) and every block drawn. The
faster load-current rise that settles vbp before READY costs up to 47 mV of wake_glitch over the 200 kOhm
filter (CI of 2291b4c). The shorter NMOS cascodes (DR-1) lift xa, which added up to 18 mV on entry and
10 mV on wake-up over the longer ones. The last is the first landing's circuit at the corner's
own VDDA with the same input and load, on the schematic, from the same benches in a hand copy. READY comes
8.49 us after EN at every corner. With the 200 kOhm filter out was then within 0.09 mV of its final value
at worst (ss_hot, 2.5 V); with every line settled before READY, ready_error prints 0 mV at every corner
(CI of 78071b2), and every line is within 1.5e-5 % of its final current (ready_lines).

With VDDA ramped in 1 us or 100 us and VDDL at 0, pd_b stays at or below 84 mV and every ramp ends in
power-down, and dropping VDDL while running reaches power-down too (DR-5, hand decks at the five corners).
pd lags the supply behind its weak pull-up on such a ramp, so the pull-up of pd_b is also cut by pdl, and
54 fF holds pd_b down against the clamps' gate coupling.

Leakage in power-down (DR-11). pd = VDDA, pd_b = 0, vbp = vbpc = VDDA, vbn = vbnc = 0 and na = VDDA, so
every VDDA-VSS path of bias and power_down holds two off devices or more:

| path | off devices |
|---|---|
| mp1, xsw1, mn4 | three |
| mp2, xsw2 | two |
| xmsu, xsw6 (kick) | two |
| xmpb, xsw3, xmnb (vbp branch) | three |
| xsw4, xmnc (vbpc branch) | two |
| xsw5, xmps (vbnc branch) | two |
| xms1, xms2 (start-up pull-up) | two |
| xep1, xep2 (eb inverter) | two |
| xdn1, xdn2 (pd inverter) | two |
| xbp1, xbp2 (pd_b pull-up, gates pdl and pd) | two |
| level shifter pull-downs and pull-ups | two each |
| xkh or xka and xkb, then xkn, xkw (soft start's replica stack, k held at VDDA) | two |
| xpp, xps, xpi (soft start's pull-down) | three |
| xsds, xsd2 (bypass detector, bz held low by xsr2) | two |
| xbp, xbn2, xbn1 (bypass inverter) | two |

The keeper and the clamps carry no voltage in this state, and the core's paths each hold the off tail or
load behind off cascodes and clamped sinks. The whole VDDA current is 12.8 nA at ff_hot (VDDL on; 12.0 nA
absent) and 6.1 nA at ss_hot, against 200 nA (CI of 78071b2). The output leaks 14.3 nA at worst (ff_hot,
VDDL absent) against the 1 uA of the datasheet.

Every bench at every locked corner now finds its operating point by Newton or gmin stepping, without
ngspice's transient fallback (none of the 248 run.log files of CI holds "transient op started"), and so do
hand decks of the running follower at 0.3 V, VDDA/2 and VDDA - 1.3 V at the five corners and at sf and fs at
3.6 V and -40 C.

## The class-AB variant

liege_buffer_ab drives loads down to 1 kOhm returned to VDDA/2, which the class-A stage can't: its load
sources a fixed 200 uA, and 1 kOhm at VDDA - 1.3 V draws 0.5 mA at 3.6 V. The variant keeps the pins, the
bias, power_down, the input stage and the indirect compensation, and replaces cs_stage with a push-pull
stage driven through a floating class-AB control in the folded cascode's output branch. Figures in this
section are from `signoff run signoff/liege_buffer_ab.toml` and `signoff run signoff/core_ab.toml` at
commit 6fe3a3a (every block extracted), unless a run is named.

### Output stage and floating control

The output branch of fc_stage is split in two. The PMOS cascode xm10 delivers its 45 uA into yp, the gate
of the PMOS output device xmp, and the NMOS cascode xm5 takes it from yn, the gate of the NMOS output
device xmn. Between them the floating PMOS xmfp and the floating NMOS xmfn carry the branch, about 22 uA
each. Their gates sit on two diode stacks fed from vbp (10 uA each), so the two translinear loops are

    Vgs(xnd1) + Vgs(xnd2) = Vgs(xmn) + Vgs(xmfn)        Vsg(xpd1) + Vsg(xpd2) = Vsg(xmp) + Vsg(xmfp)

with xmn and xmp twelve copies of xnd1 and xpd1 and each floating device two copies of its stack's upper
diode. A signal current moves yp and yn together; the floating pair then shifts the branch from one
device to the other, and the loop of the device that gives up current holds it at a least current
instead of letting it turn off. The power-down switches xsfp and xsfn sit in the floating devices'
sources, inside the loops, with copies at half the width (xspd, xsnd) in the stacks, so their drop cancels;
in a drain they limited yn's swing at ss_hot (doc/failures.md).

Hand estimate of the quiescent current, with Is = 10 uA in each stack and If = 22 uA in each floating
device. In strong inversion sqrt(Iq/12) = 2 sqrt(Is) - sqrt(If/2), and in weak inversion
Iq = 12 x 2 Is^2/If; both give 109 uA. The transistors give 127.7 uA in xmp and 128.0 uA in xmn at tt
(out_stage at tt); the difference is mostly channel-length modulation, since xmn works at 1.65 V and xnd1
at its own 0.8 V. The quiescent current follows the stacks, which follow the bias: 69.5 uA at ss_cold
(0.54 times typical) to 203.8 uA at ff_hot (1.60 times), within the 0.5 to 2 times of the row
ab_out_quiescent_corners (out_stage at each corner, CI of commit b6921ac). With the whole branch in xmfp, the square law
leaves the idle xmp sqrt(Imin/12) = 2 sqrt(Is) - sqrt(45 uA/2), or 30 uA (28 % of 109 uA); out_stage reads
45.5 % at tt and 42.7 % at worst (ff_hot), against the 10 % of ab_idle_current.

The output devices are sized by the room they leave the cascodes, not for gm2. yp sits one Vsg of xmp
under VDDA and yn one Vgs of xmn over vss, so wide output devices (more gm2) pushed xm10 and xm5 out of
saturation at ff_hot and took the gain with 1 kOhm to 66 dB. At xmp = 84u/0.6u and xmn = 48u/1u, gm2 is
2.02 mS at tt (hand deck, schematic), and xm5 and xm6 went from l=0.6u to l=1u for their gm ro: stage 1
has 71.8 dB at tt and 67 dB at ff_hot. The PMOS stack is sunk through a mirror of its own (xsq, xnq, xnm)
rather than from the NMOS stack, so that both stacks rise together on wake-up; xnm is wide because vfp sits
only 0.4 V over vss at ss_cold.

| quantity | hand | transistors |
|---|---|---|
| output quiescent current (tt) | 109 uA | 127.7 uA (xmp), 128.0 uA (xmn) |
| least current of the idle device at full output (tt) | 28 % | 45.5 % |
| A2 = gm2 (RL \|\| ro), 20 kOhm / 1 kOhm | 32.8 / 1.99 (gm2 2.02 mS, ro 87 kOhm) | |
| ugf = gm1/(2 pi (Cc + Cy/A2)), 20 pF, 20 kOhm / 1 kOhm | 5.74 / 4.97 MHz | 5.33 / 4.60 MHz |
| second pair at 20 pF, 20 kOhm: wn = sqrt(gm2 gmc/(Cy CL)), zeta = (CL + Cc)/(2 Cc) sqrt(gmc Cy/(gm2 CL)) | 35.9 MHz, 0.46 | 29.1 MHz, 0.52 |
| second pair at 5 pF, 20 kOhm | 71.8 MHz, 0.36 | 67.7 MHz, 0.60 |
| second pair at 2 pF, 20 kOhm | 114 MHz, 0.39 | 121.7 MHz, 0.47 |
| second pair at 20 / 5 / 2 pF with 1 kOhm | | 30.4 / 101.3 / 146.8 MHz, zeta 0.61 / 0.85 / 0.61 |

The hand column takes gm1 = 171.3 uS, gmc = 0.783 mS and gm2 = 2.02 mS from an operating point of the
schematic at tt (hand deck), Cc = 4.70 pF and Cy as everything on yp and yn, 1.55 pF: the MIM parts
(1.0 pF on yp, 0.15 pF on yn), the output devices' gates (0.27 pF) and the extracted wiring (0.12 pF); the
floating pair ties yp and yn together above a few MHz (1/(gm of both) = 2.3 kOhm). The ugf estimates are
8 % high on both loads, about as the class-A core's GBW estimate is (6.5 %), from xa's own capacitance. The transistors' pairs
are rational fits to the loop sweeps at tt (`signoff sim signoff/liege_buffer_ab.toml loop --corner tt
--at cload=2p,5p,20p --at rload=1k,20k` at commit 0aa43f3, whose circuits are those of 6fe3a3a, then
`tools/pz_fit.py --fmax 2e8` on each, 6 zeros and 7 poles, fit error 0.17 to 0.57 %); ngspice pz gives up
on the transistors here as on the class-A core, and the model's equations are the class-A core's only.
With 1 kOhm the load's 1 mS adds to gm2 at the output, so the closed forms don't apply. The variant's
target of zeta >= 0.5 is missed at 2 pF with 20 kOhm: 0.47 at tt, where the phase margin is 75.4 deg and
the pair sits 23 times above the ugf. It stands unmet in signoff/pending (ab_loop_zeta); Cy and Cc hardly
move it, and shorter cascodes that reach it cost dc gain and the output stage bench's operating point
(doc/failures.md).

Cc is 4.7 pF, so gm1/Cc is 15 % above the class-A core's, because with 1 kOhm the second stage's
gain falls to about 2 and Cy/A2 adds 0.8 pF to Cc (design review AB-3). Cy is 1.15 pF of MIM, split between
yp (1.0 pF to VDDA) and yn (0.15 pF to vss); more Cy costs ugf with 1 kOhm and did not raise the phase
margin, and the split sets the order in which the output devices turn on at wake-up (below). Cc runs from
out to xa only (AB-4); yp's part of Cy sits between yp and VDDA, and yp is clamped to VDDA in power-down.

| figure (every corner unless named) | worst | where | at tt |
|---|---|---|---|
| dc gain, mid-supply, 20 pF, 1 kOhm / 20 kOhm | 75.3 / 99.8 dB | ss_hot | 78.7 / 103.0 dB |
| ugf, 20 pF, 1 kOhm / 20 kOhm | 3.56 / 4.25 MHz | ss_hot | 4.60 / 5.33 MHz |
| phase margin, 2 and 20 pF, 1 kOhm and 20 kOhm | 66.0 deg | ff_hot, 20 pF, 20 kOhm | 75.5 / 75.4 / 70.7 / 68.8 deg |
| follower error, 0.3 V to VDDA - 1.3 V, 1 kOhm / 20 kOhm | 0.48 / 0.46 mV | ff_cold | 0.27 / 0.25 mV |
| quiescent (3.3 V, 27 C) | | | 321.0 uA |
| output quiescent over 40 seeds | 112.4 to 144.0 uA | tt | 127.7 uA nominal |
| output quiescent, no mismatch | 69.5 / 203.8 uA | ss_cold / ff_hot | 127.7 uA |
| THD, 1 Vpp at 10 kHz, 1 kOhm \|\| 20 pF | | | -80.1 dB |

The ugf at ss_hot with 1 kOhm is 3.56 MHz, over the variant's 3.3 MHz target (design review AB-3). The output quiescent over the
40 seeds spans 0.88 to 1.13 times its nominal value, inside the 0.5 to 1.7 of AB-5: the stacks and the
output devices are matched groups of equal fingers, drawn side by side. The drawn core_ab alone, biased by
the schematic bias, has 66.0 deg at worst (ff_hot, 20 pF || 20 kOhm), 0.3 deg more than its schematic.

### Power-down and wake-up of the class-AB core

Clamping yp or yn while a floating device still conducts puts the whole stack voltage on it, and it drives
the other output gate and the output toward a rail (AB-1). The bias lines collapse as pd rises, and the
branch current that the sinks still pull then drains through whichever floating device is biased, so the
floating gates must be off before vbn and vbnc move, and the sinks must stop with the branch, or they pull
xa to vss within 50 ns and the step reaches out through Cc. The entry is therefore:

| step | what moves | line |
|---|---|---|
| 1 | eb lifts vbp: the tail and both stacks fade, and with them the output devices | power_down's eb |
| 2 | as pd passes an NMOS threshold, px_b (an inverter of pd with a weak pull-up) and px clamp both floating gates off and pull vbn to vss, so the sinks stop with the branch | px_b, px |
| 3 | power_down clamps vbn, vbnc and the PMOS lines; yp is clamped to VDDA, and a weak clamp starts to walk xa down | pd_b, pd |
| 4 | yn is clamped to vss | pdl (an inverter of pd_b) |
| 5 | late in pd's ramp the hard clamp holds xa, against out driven with 1 ns edges | ph (two inverters of pd, the first tripping high) |

Each line is a two-high inverter, so it holds two off devices across VDDA in either state. entry_glitch is
109.9 mV at worst with 2 pF || 20 kOhm (ff_hot, 3.6 V) and 18.7 mV with 20 pF || 1 kOhm (ss_hot, 3.6 V),
against the class-A row's 200 mV, and wake_glitch 202.6 mV (ff_hot, 3.6 V) and 90.4 mV (ff_cold, 3.6 V),
against 250 mV:

| corner | entry, 2 pF \|\| 20 kOhm, 2.5 / 3.6 V | entry, 20 pF \|\| 1 kOhm | wake, 2 pF \|\| 20 kOhm | wake, 20 pF \|\| 1 kOhm |
|---|---|---|---|---|
| tt | 63 / 82 | 14 / 15 | 170 / 193 | 54 / 68 |
| ss_cold | 80 / 106 | 18 / 13 | 127 / 137 | 45 / 60 |
| ss_hot | 70 / 75 | 18 / 19 | 157 / 174 | 58 / 67 |
| ff_cold | 67 / 92 | 10 / 13 | 165 / 185 | 74 / 90 |
| ff_hot | 94 / 110 | 16 / 16 | 189 / 203 | 71 / 78 |

(mV, input at mid-supply.) On wake-up the clamps let go within about 0.1 us of run; ph, the line of xa's
hard clamp, falls last, through a weak pull-down: half-way 58 ns and to 10 % 102 ns after run (tt, 3.6 V,
2 pF || 20 kOhm, a copy of the run folder of `signoff sim signoff/liege_buffer_ab.toml wakeup` at commit
0aa43f3 with ph saved). The stacks come up with vbp's soft
start, together with the tail. Three things set what out sees:
- the order in which the output devices turn on: the PMOS stack has its own sink, so vfp falls as vfn rises
  (0.1 pF on vfn matches vfp's gates), and most of Cy sits on yp, so xmp does not turn on ahead of xmn while
  yn waits for xa;
- the pace of the soft start: this core hangs 2.2 pF of gates on vbp against the class-A core's 12 pF, so
  3 pF from vbp to VDDA (xcbp) keeps the tail and the stacks from coming up before xa has followed;
- vbnc's overshoot at release (to about 2.4 V), which couples xa up through xm5's gate: xa stays clamped
  until it has passed.
What is left is xa's charge: xa starts from vss and reaches its running level (0.36 V at tt, 0.47 to
0.51 V at the hot corners) through Cc, which out pays while only the load holds it. The attempts on the
way are in doc/failures.md. READY comes 8.49 us after EN, with out at its final value (0 mV), with
20 pF || 1 kOhm at every corner and both supply ends.

Leakage in power-down. pd = px = pdl = ph = VDDA and pd_b = px_b = 0; yp and vfp are at VDDA, yn, vfn and xa
at vss. Besides the paths of the class-A core, bias and power_down:

| path | off devices |
|---|---|
| xmp, out, xmn | two (gates at VDDA and vss) |
| yp, xsfp, xmfp, yn | two |
| yp, xmfn, xsfn, yn | two |
| xsn, xssn (NMOS stack feed, vfn clamped) | two |
| xsq, xssq, xnq (PMOS stack's mirror) | two |
| vfp, xsnm, xnm (PMOS stack's sink, vfp clamped) | two |
| xpd1, xspd, xpd2 (PMOS stack) | one, with no voltage across it (both ends at VDDA) |
| each inverter of px_b, px, pdl, ph_b, ph | two |

pd_current is 9.5 nA at worst (ff_hot, VDDL absent) with either load, against 200 nA. The PMOS mirror's
gate mi floats in power-down in both variants, as in the class-A core (design review R-18, not mended yet);
every other gate of core_ab is clamped or held by a diode to its rail.

### The drawn core_ab

layout/core_ab.py draws core_ab at 240.5 x 153.9 um (budget 250 x 220 um): the first stage as core.py
draws it (the pair's eight quarters ABBA over BAAB with dummies, the sinks and the mirror sources
interdigitated), a column of MIM blocks in the middle (Cy's part on yp with the vbp capacitor beside it,
Cc, Cy's part on yn, and the stack capacitor), and the class-AB control on the right in five PMOS rows over four NMOS rows, each floating device
beside its stack's copy (xmfp's two halves either side of xpd2, xmfn beside xnd2, xpd1 among xmp's fingers,
xnd1 among xmn's, the switches and their copies side by side). The extracted wiring adds 83.6 fF to xa,
57.8 fF to yp and 67.6 fF to yn (1251 fF in all). core_ab.toml judges it alone: DRC clean, LVS matched, and
core_ab_pm 66.0 deg at worst.

### Benches for both variants

Every deck that both configurations run includes benches/dut.inc, which holds both tops and the defaults
ab = 0 and rload = 20k; a deck picks its macro with `.if (ab == 1)`, and the variant's corners set ab = 1.
ngspice draws mismatch for the instance of the branch it does not take as well, so a deck with a mismatch
row names the class-A macro first (offset.sp), which keeps the class-A samples as they were. Two benches
are the variant's own: thd.sp (ngspice fourier over the last of two periods of 10 kHz, harmonics 2 to 9;
halving the 50 ns step moves it by under 0.01 dB) and the command bench tools/out_stage.py, which reads
the drain current of every finger of the two output devices in the extracted netlist, found by their gate
net and their other two terminals (the extraction renumbers fingers and may swap drain and source). It
takes the operating point at mid-supply and reaches the ends of the input range by DC sweeps from it,
because an operating point from scratch at 0.3 V needed ngspice's transient fallback for one mismatch
sample.
The variant's other rows (offset, noise, supply rejection, start-up) are in doc/ab_rest.md
(`make ab-rest`).

## Noise (DR-12)

The shares below were found on the schematic of commit 1ff1388, before the second stage was resized; stage
2 adds almost nothing to the input noise, and the total now is 55.0 nV/rtHz at 10 kHz on the extracted
core (CI). ngspice's .noise on the OSDI PSP devices gives totals only, so each device's
share was found by reproducing it alone at its operating point (its drain-current noise S_id from .noise)
and referring it to the input through its own transfer to out (a unit AC current across it in the whole
circuit), S_id |Z_i|^2 / |A|^2; the shares add up to the circuit's total within 0.01 nV/rtHz from 10 Hz to
1 MHz (hand decks; the 50 Ohm source resistor comes out at its 4kTR, 0.91 nV/rtHz). At 10 kHz, tt:

| device | role | ID (uA) | gm (uS) | share (nV/rtHz) | % of power |
|---|---|---|---|---|---|
| xm3 | folding sink, output side | 58.3 | 493 | 32.6 | 35.0 |
| xm4 | folding sink, mirror side | 58.4 | 494 | 32.7 | 35.2 |
| xm7, xm8 | PMOS mirror sources | 43.1 | 301 | 16.6 each | 9.1 each |
| xm1a-d, xm2a-d | input pair quarters | 3.8 | 43 | 6.6 each | 1.4 each |
| xm5, xm6 | NMOS cascodes | 43.1 | 514 | 0.8 | 0.02 |
| bias devices through vbn and vbp, rppd | | 10 | 28 to 115 | 0.3 at most | 0.00 |
| total | | | | 55.1 | 100 |

Hand estimate: the pair's thermal noise 12 nV/rtHz (13.4 here); sinks and mirror 20 to 24 thermal (28.6
here, with their currents raised for DR-1), and no flicker term: flicker is 67 % of the power at 10 kHz
(flicker corner 13 to 20 kHz; floor 35.9 nV/rtHz at 1 MHz). Three trials toward 25 nV/rtHz (hand decks on
copies): sinks and mirror W, L x2: 41.1 nV/rtHz but phase margin 54.6 deg at 20 pF (fails 55); sinks alone
x2: 43.2; sinks x2 plus pair and tail current x2 and Cc 10.8 pF: 24.8 nV/rtHz at 358 uA quiescent, not yet
run over the rest of the rows. The thermal part alone (31.6 nV/rtHz) is above 25, so area alone can't
reach it: gm1 has to rise or the sinks' gm fall. Three recorded attempts since then did both (sinks
130u/10u, a 302 uS pair on a 40 uA tail, Cc 8.4 pF) and reached 22.4 to 22.8 nV/rtHz, but each broke another
row or budget: the gain margin, pd_current through xa, or the entry and wake-up excursions (doc/failures.md).
The stretch row stays unmet (pending noise_stretch).

## The wake-up sequencer

wake_seq (rtl/wake_seq.sv) is 9 flip-flops: the two-flop synchroniser on EN, whose second flop is run, a
6-bit count and ready. The whole-circuit benches cosimulate it through d_cosim, and it has two benches of
its own in Icarus (tb/, run by `python3 tb/run.py`, the command bench logic):
- wake_seq_tb checks run and ready against a reference model at every falling clock edge. The model keeps
  the EN values taken at the last N + 2 rising edges: run is EN one edge back, and ready means run was high
  at each of the last N + 1 edges. It has no counter, so it shares no structure with the RTL. The stimulus
  holds EN pulses shorter than a clock that miss every edge or straddle one, EN dropped after 1 to 35
  cycles and while ready, short low glitches, reset in the middle of a count with EN held high through it,
  releases of reset with EN high on either side of an edge, and 20,000 cycles of random EN with seed 7. It
  also checks that READY comes within 10 us of EN, and it refuses to print a count if it ran fewer checks
  than it plans or if one kind of stimulus never happened.
- wake_seq_reset_tb starts from power-up with an unknown clock, rst_n and EN wandering through 0, 1, x and
  z, and counts run and ready samples that are x or z after each reset assertion.

Both printed 0 (failures = 0 over 21,462 checks, unknown_outputs = 0 over 2,078 samples, `python3
tb/run.py` at commit 70036bf). The planted fault ready_early (ready at a count of N - 2) gives 155
failures. On hand-made copies of the RTL (not committed), the bench also caught ready one cycle late, ready
not cleared by EN, a single synchroniser flop, a clear by run instead of the synchronised EN and a
synchronous reset, and the reset test caught each flop left out of the reset but one: the count, which the
first edge after reset clears anyway, because the first synchroniser flop comes out of reset low. No bench
can see that slip, and it does no harm.

The flow (flow/config.mk, flow/run.sh, the command bench flow) takes the RTL through the kit's stock ORFS
flow on ihp-sg13g2 from synthesis to routing and fill, with CORNERS = slow fast (the Liberty corners at
1.08 V and 125 C, and 1.32 V and -40 C) and a hold margin of 0.1 ns. The script then times the routed
design at each corner alone, with the extracted parasitics and a 5 % derate, and counts the detailed
router's DRC and antenna violations. `flow/run.sh` at commit fb4c2f3 gave:

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow | 49.257 | 0.3805 |
| fast | 49.694 | 0.1018 |

So slack_ns is 0.1018 ns, set by hold at the fast corner, which the flow repairs to its margin, and
violations is 0. The block has 54 logic cells (9 flip-flops, 8 buffers from the repairs, 3 clock buffers)
in a 95.5 x 97.0 um die at 23 % utilisation, and the flow takes about 75 s on two threads. The kit's
KLayout deck run on the final GDS (ORFS `make drc`, by hand, not in CI) flags 15 rules, all density and
fill coverage taken over the whole die (AFil, GFil, M1 to M5, M1Fil to M5Fil, TM1, TM2), also with the
platform's metal fill added. These are chip-level rules that the fill of the chip around the macro meets,
so violations does not count them.

## The model of errors and noise

The model (`model/`, the command bench `model`) predicts phase margin, settling, offset and noise from the
extracted core's own operating point at the corner that signoff gives it. One run does three things:
- It runs the loop bench's follower on the cells signoff gives the run (the extracted core, bias and
  power_down from their schematics), takes the operating point, and prints PSP's gm, gmb, gds, the 4 x 4
  intrinsic capacitance matrix, the overlap and junction capacitances and the drain-noise densities of
  every finger of the core into op.txt (the MIMs' values into mim.txt). The same run sweeps the loop at 2
  and 20 pF, so the transistors' own margins come from the same circuit. A second deck sweeps the noise
  bench's follower with .noise from 1 Hz to 10 MHz.
- It groups the fingers by the schematic device they belong to (pair_a, sink_a, casc_a and so on, read off
  their gate and channel nets) and builds the follower's nodal equations from those devices, Cc and Cy, the
  90 extracted wire capacitances and the load. The folded cascode's hand equations stand beside them:
  gm1, Rout1 as the two cascoded branches in parallel, the capacitances at xa, y and mi, the mirror pole,
  gm2 R2, and gm1/(2 pi Cc).
- It solves the equations for the loop gain, the closed-loop step, each device's transfer to out for noise
  and offset, and prints pm_err_deg, the worse of |PM(model) - PM(transistors)| at 2 and 20 pF.

Two points of PSP were found with a hand deck that drove each terminal of one finger in turn and compared
the terminal currents with the printed values. Off the diagonal, the printed capacitances are -dQx/dVy, so
they enter the admittance with a minus sign, and the overlap (cgsol, cgdol) and junction (cjs, cjd)
capacitances are outside the printed matrix and have to be added. A finger whose drain sits below its
source (sdint = -1) reports every value with drain and source swapped, so the model swaps them back.

Figures from the model bench in CI of commit 2291b4c:

| corner | PM 2 pF model / transistors | PM 20 pF model / transistors | pm_err_deg | ugf model (MHz) | noise model / .noise (nV/rtHz) |
|---|---|---|---|---|---|
| tt | 75.28 / 75.73 | 66.04 / 66.38 | 0.45 | 4.76 | 54.99 / 55.02 |
| ss_cold | 77.07 / 77.51 | 68.29 / 68.67 | 0.43 | 3.95 | 47.66 / 47.69 |
| ss_hot | 77.07 / 77.46 | 68.84 / 69.15 | 0.38 | 3.79 | 71.03 / 71.06 |
| ff_cold | 72.91 / 73.47 | 62.16 / 62.52 | 0.56 | 5.92 | 43.27 / 43.29 |
| ff_hot | 72.99 / 73.49 | 62.80 / 63.08 | 0.49 | 5.60 | 65.19 / 65.22 |

The model's phase margin is 0.3 to 0.6 deg under the transistors' at every corner (0.8 to 1.2 deg with the
longer cascodes of commit 8cdf2de). The model holds the bias lines at AC ground. In a hand deck of the tt
run at commit 8cdf2de with 1 uF from each bias line to its supply, the transistors gave 76.368 and 66.833
deg against the model's 76.366 and 66.838, so the difference is the bias lines' own impedance (the load's
gate line vbp carries 9.8 pF of gate and the filter of the power-down block).

Predictions beside the transistors (tt unless named), both from CI of commit 2291b4c:

| figure | model | transistors |
|---|---|---|
| settling of the 1 V step to 1 mV, 20 pF | 0.28 us | 0.29 us (step) |
| offset sigma, tt | 1.46 mV | 1.21 mV (offset, 40 seeds); 1.45 mV in CI of 78071b2, where the seeds fall on the drawn blocks' devices |
| offset sigma, ss_hot / ff_cold | 1.52 / 1.38 mV | 1.25 / 1.15 mV (offset, 40 seeds) |
| noise at 10 kHz | 54.99 nV/rtHz | 55.02 nV/rtHz (.noise in the model run; the noise bench 55.02) |
| DC gain at 20 pF | 98.15 dB (hand 98.17) | 98.12 dB (loop) |

- Settling is slewing at the lesser of I_tail/Cc and I_load/CL (5.6 V/us at tt) until the input error has
  fallen to I_tail/gm1 (0.18 V), where the pair's linear current would reach the whole tail, then the
  linear follower's settling from there. The 0.01 us it misses is the slew's soft end in the transistors.
  Against step size (`make records`, doc/settling_tt.png) the kink at 0.18 V is where slewing begins.
- Offset adds each finger's current mismatch, gm sigma(Vt) and ID times the relative sigmas of the mobility
  factor, width and length from the kit's mismatch file, through its device's DC transfer to out. The
  folding sinks make 82 % of the variance, the pair 10 % and the mirror 9 % (commit 8cdf2de). A 40-seed
  sigma carries a standard error of about 11 %. The offset bench gave 1.59 mV at tt before the cascode
  change and 1.21 mV after it, a change of 24 % where the model's figure moved by 0.2 %, so the two draws
  scatter as such samples do, and the model lies within two standard errors of both.
- Noise sums each finger's white and flicker drain noise (PSP's sid and sfl/f^ef) through its device's
  transfer to out, over the follower's gain. It agrees with .noise within 0.1 % up to 10 kHz and 0.6 % at
  100 kHz. Above that the transistors' noise rises over the model's (39 against 31 nV/rtHz at 1 MHz and 95
  against 34 at 10 MHz, `make records` at commit 3415b45, doc/noise_tt.png). In a hand deck of the tt run at
  commit 8cdf2de with 1 uF on each bias line, .noise gave 31.4 and 33.8 nV/rtHz there, the model's figures,
  so the difference is noise that reaches out through the bias lines, which the model holds quiet.

## Benches

Each bench feeds its input through a real source resistance (1 kOhm, 50 Ohm for noise), loads out with
{cload} (20 pF unless a row varies it) || 20 kOhm to VDDA/2, and takes run from VDDL through 1 kOhm.

- loop breaks the follower at inn with a 0 V series source that carries the AC (voltage injection). DC stays
  closed through it, so the amplifier is not railed by its own offset, and inn's gate stays on out, which
  is what a copy of the gate load would stand for. T = -v(out)/v(inn) is exact but for Zout/Zin at the
  break (out is low impedance, inn a gate). At tt against a 1 GH / 1 F break with a gate-load copy on out,
  the two agreed within 0.3 % in ugf and 0.4 deg in phase margin (doc/failures.md says why that break was
  left). The sweep runs to 1 GHz into loop_gain.txt, and out minus the input level goes into loop_dc.txt for
  the check. The input sits at {vin}, VDDA/2 unless a row moves it to an end of the input range.
  core_loop is the same around the core alone, biased by the bias block with pd at vss and pd_b at VDDA.
- step applies 0.8 to 1.8 V and back with 10 ns edges, then a 10 mV step at 2 pF (DR-1). settle_us is the
  slower large edge to within 1 mV of its plateau.
- follow sweeps the input over 0.3 V to VDDA - 1.3 V, where the load current is largest at the ends, and
  prints the least Vds of the output-side sink (v(xa)) and cascode (v(y) - v(xa)) for DR-8.
- offset draws one mismatch sample a run; the follower's finite gain adds (VDDA/2)/A0, under 0.1 mV.
- noise refers the output noise to the input; the 50 Ohm source adds its own 0.9 nV/rtHz.
- psrr puts 1 V of AC on VDDA and reads out at 100 kHz.
- quiescent and powerdown take their currents from transient averages after the state is set by the
  inputs, since a failed operating point would leave the latch anywhere.
- iref reads the drain current of the multiplier's NMOS diode (xmn3) 8 us after power-down is released.
- wakeup cosimulates wake_seq through d_cosim (Icarus); its run passes a dac_bridge with 1 ns edges into
  the kit's sg13g2_buf_1 on VDDL. EN rises 10 ns after a clock edge, the synchroniser's longest wait short
  of a setup miss. The input sits at 0.5 V, away from the VDDA/2 where the load parks out (DR-4), and
  final is out 20 us after READY with EN held. err_mv is listed in as_printed because out at READY lies
  within microvolts of its final value. The bench also reads the four bias lines through benches/lines.inc
  and prints line_err_pct, their largest distance from final at READY. For wake_glitch the input sits at
  VDDA/2 with 2 pF.
- powerdown runs the follower until 20 us, enters power-down with the load connected (entry_glitch), lets
  the load go at 30 us, takes the supply current with out floating from 50 to 60 us, holds out at 0,
  VDDA/2 and VDDA through a bench resistor from 60 to 90 us (leak_na), and drives out 0 to VDDA and back
  with 1 ns and 100 ns edges to the end (DR-9). idd_na carries 1e6 nA more for a leakage above 1 uA or
  xa outside -0.2 V to VDDA + 0.2 V, so pd_current fails on either. run rises at 2 us, once VDDA is up.
- startup ramps VDDA from 0 V in 1 us or 100 us with run high, or (tramp = 0) ramps VDDA in 1 us with run
  low and releases power-down at 30 us. Iref is read from a bench copy of the unit sink on a copy of vbn.

## Tools

- tools/loop_margin.py reads loop_gain.txt (`frequency tr ti`), anchors the phase at DC, where T must be
  real and positive, and prints gain_db, ugf_mhz (the first falling 0 dB crossing), pm_deg (the worst
  over every 0 dB crossing), gm_db (the worst over every -180 deg crossing), crossings and f180_mhz. A file
  that is missing, garbled, not ascending, negative at DC or that never reaches 0 dB gives no figure, nor
  does a loop_dc.txt that is missing or shows out more than 50 mV from the input level.
- tools/pz_fit.py fits T(s) = N(s)/D(s) in x = s/(2 pi 1 MHz) by Sanathanan-Koerner iteration (each pass a
  linear least-squares problem weighted by 1/|D_prev|), refuses a fit worse than 2 %, and prints every pole
  and zero, then the least damped complex pole pair that no zero within 5 % cancels.
- tools/gmid.py sweeps one 10 um device per length, builds the tables and reads them by cubic interpolation
  on log L (`sweep`, `check`, `point`, `size`). Its work folder is --dir, $SIGNOFF_DIR or build/gmid, and
  its model header --header, $SIGNOFF_HEADER or one written for tt at 27 C.
- tools/margin_table.py tabulates the saturation margins of `make margins` and refuses a run that lacks a
  device or an input level, or whose follower is more than 50 mV off its input.
- tools/load_table.py tabulates the recorded load sweep of `make loads` and refuses a corner that lacks a
  load, which is how a failed run shows.
- doc/crossings_table.py writes the table of doc/crossings.md from the runs of `make crossings`.
- doc/curves.py draws the datasheet's curves from the loop, step and wakeup runs of `make curves`, and the
  noise spectrum of `make records`.
- `python3 -m model.records` writes the model's noise spectrum from 1 Hz to 10 MHz, each device's share of it
  and settling against step size from 1 mV to 2 V, from one model run.
