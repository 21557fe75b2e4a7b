# liege-buffer: design notes

Hand estimates beside the simulated figures, a block at a time. Every figure names the run that made it:
`sim BENCH` is `signoff sim signoff/liege_buffer.toml BENCH --corner tt` on the schematic (estimated wire
loads as cparasitic); "CI" is the `signoff run` of `make test` at the five locked corners; "hand deck" is a
plain ngspice deck in the block's run folder while it was designed (not committed). The core is not drawn
yet, so no figure here is extracted.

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
| nmos l=1u (NMOS cascodes), VDS = 0.5 V | 1 uA/um | 0.745 | 11.6 | 560 | 78 |
| pmos l=4u (unit source, mirror, loads), \|VDS\| = 0.5 V | 0.25 uA/um | 0.917 | 6.9 | 21 | 798 |

## bias: constant-gm beta multiplier

K = 4; the unit device is a PMOS at the input pair's density (w=66.7u l=2u at 10 uA), so gm1 tracks 1/R
(DR-10). Hand: gm R = 2(1 - 1/sqrt K) = 1 in strong inversion, ln 4 = 1.39 in weak; from the unit's
Vsg(10 uA) - Vsg(2.5 uA) = 98.6 mV, R = 9.86 kOhm. Chosen R = 10.15 kOhm (rppd w=2u, 4 x 17.8 um): Iref
10.0 uA, gm R = 1.154 (hand deck). Over the five corners gm R of the unit is 1.129 to 1.167 (+/-1.7 %), and
Iref 6.9 (ss_cold) to 15.5 uA (ff_hot) against a strong-inversion hand estimate of 5.8 to 18 uA (hand decks).
Start-up from the clamped state (DR-7): the pd-gated weak pull-up lifts the detector node while vbn is low,
and the kick pulls the unit's gate down; hand estimate 0.3 us (2 pF of vbp charged at about 10 uA), and
0.30 us in the bias block's hand deck with 2 pF and 1 pF line loads. With the whole core on the lines,
startup at tramp = 0 reads 1.02 us at tt to the 5 % band of the bench's copy of the unit sink (sim startup)
and 1.40 us at worst (CI, ss_cold): the folding sinks' and cs load's gates load vbn and vbp far more than
the hand estimate counted.

## fc_stage, cs_stage, core: the amplifier and its compensation

Operating point at tt (hand deck, op): gm1 = 169.9 uS a side (four quarters of 25u/2u at 3.75 uA, gm/ID 11.3);
gmc = 0.519 mS (0.652 mS with gmbs; 45 uA branches, 3.05 gm1); gm2 = 1.161 mS (driver 50u/1u at 150 uA);
Cc = 5.41 pF (60 x 60 um MIM); Cy = 2.17 pF MIM + driver Cgs and wire = 2.33 pF.

Poles and zeros: hand closed forms (DR-1) with gmc without and with gmbs, beside the rational fit of the
loop sweep (`make pz`, tools/pz_fit.py, 6/7 order up to 100 MHz, worst fit error 0.11 to 0.37 %; ngspice pz
can't serve, docs/failures.md). Loop sweeps: sim loop.

| quantity | hand | fit of sim loop (tt) |
|---|---|---|
| GBW = gm1/(2 pi Cc) | 5.00 MHz | ugf 4.79 MHz at 20 pF (-4 %, DR-13 within 10 %) |
| dominant pole | gm1/(A0 Cc) | 84 Hz (-530 rad/s); DC gain 95.3 dB |
| second pair at 20 pF: wn = sqrt(gm2 gmc/(Cy CL)), zeta = (CL + Cc)/(2 Cc) sqrt(gmc Cy/(gm2 CL)) | 18.1 to 20.3 MHz, 0.54 to 0.60 | 19.7 MHz, 0.47 |
| second pair at 5 pF | 36.2 to 40.6 MHz, 0.44 to 0.49 | 34.7 MHz, 0.34 |
| second pair at 2 pF | 57.2 to 64.1 MHz, 0.49 to 0.55 | 49.5 MHz, 0.39 |
| mirror pole and zero (pole-zero doublet) | about 10 and 20 MHz | doublet at 1.2 MHz and a real pole at 12.6 MHz |
| left-half-plane zero gmc/Cc | 15.3 to 19.2 MHz | near-real zero pairs at 24 to 29 MHz |
| Miller right-half-plane zero gm2/Cc | 34.2 MHz, absent with indirect compensation | absent |
| zero pair +-sqrt(gm2 gmc/(Cy Cc)) from the half of gm1 that enters at xa | 34.8 to 39.0 MHz, one root in the right half-plane | complex right-half-plane pair at 40.3 MHz (8.4 ugf) |

wn is at least 4.1 times the unity-gain frequency at every load (budget 3.5); the fitted zeta is under the
0.5 budget at 2 and 5 pF (pending dr1_zeta). Margins at tt (sim loop): phase 76.9, 74.8, 64.5 deg and gain
13.4, 12.3, 10.5 dB at 2, 5, 20 pF; one 0 dB crossing each. Over the corners (CI) the least phase margin
is 60.2 deg and the least gain margin 9.55 dB, both at ff_cold 20 pF, under the 10 dB budget (pending
gm_budget; the attempts are in docs/failures.md).

DR-10: ugf R Cc over the corners is in the table below (CI ugf at 20 pF; R from the hand deck of the bias,
Cc x1.1 at wcs and x0.9 at bcs).

Settling (sim step, tt, 1 V both edges, 20 pF || 20 kOhm): 0.34 us to 1 mV (hand: slew I_tail/Cc = 30 uA /
5.41 pF = 5.5 V/us, simulated 4.96 V/us; 0.8 V of slew takes 0.16 us, then about 7 time constants of
1/(2 pi ugf) = 33 ns). Quiescent (CI): 321.4 uA, of which the bias and power_down 51.6 uA (hand deck, before
the pd drivers, which add about 0.8 uA), stage 1 about 118 uA, stage 2 150 uA; budget 340 uA.

Offset (CI, 40 fixed seeds at tt): sigma 1.61 mV; hand estimate about 1.45 mV, mostly the folding sinks
(their gm adds as gm_s/gm1 = 2.9).

## Corners (CI)

DR-10, from the CI run of commit 935ab5e (ugf at 20 pF) with R of the bias from its hand deck and Cc
scaled x1.1 at the wcs corners and x0.9 at bcs:

| corner | ugf (MHz) | R (kOhm) | Cc | ugf R Cc against tt |
|---|---|---|---|---|
| tt | 4.80 | 10.15 | 1.0 | 0 |
| ss_cold | 3.99 | 11.05 | 1.1 | -0.5 % |
| ss_hot | 3.80 | 11.38 | 1.1 | -2.3 % |
| ff_cold | 6.00 | 9.05 | 0.9 | +0.4 % |
| ff_hot | 5.64 | 9.32 | 0.9 | -2.8 % |

Within +/-5 % (DR-10), and ugf is at least 3.5 MHz at both slow corners. Every row's figure at every corner
is in the README's table, from the same run.

## Power-down leakage per path (DR-11)

Every VDDA-VSS path holds at least two off devices. DR-11's hand figures (3 to 7 nA per unit W/L for HV NMOS,
1 to 2 for PMOS at 125 C) put the bias and power_down paths at 37 to 83 nA; the kit's models leak 100 to
300 times less (one off w=1u l=1u at 3.6 V, 125 C, ff: 22 pA NMOS, 52 pA PMOS; hand deck). Simulated at
ff_hot, 3.6 V, in the powerdown bench's state at 59 us (copies of the CI decks of commit 1ff1388 with
device-current probes added):

| path | off devices | current, VDDL on | VDDL absent |
|---|---|---|---|
| bias and power_down, all branches (largest: vbp clamp 0.51 nA, vbnc branch 0.46 nA; hand deck before the pd drivers, which add 0.15 nA) | two or more each | about 1.3 nA | about 1.3 nA |
| tail xmt (gate at VDDA) into the pair and the off sinks | xmt, sinks | 0.45 nA | 0.45 nA |
| mirror input xm7 through the off cascode xm9 | xm9, xm6, xm4 | 1.38 nA | 0.49 nA |
| mirror output xm8 through the off cascode xm10 | xm10, xm5, xm3 and clamp | 1.45 nA | 0.74 nA |
| cs_stage load xm12 (gate at VDDA) into out | xm12, xm11 (gate y clamped) | 2.26 nA | 2.27 nA |
| junctions of the PMOS drains and wells (rest of the VDDA current) | - | 3.4 nA | 16.0 nA |
| whole VDDA current | | 10.2 nA | 21.2 nA |

With VDDL on the floating output sits at 2.86 V; with VDDL absent it floats low (0.29 V), so the 600 um
drain of the cs_stage load is reverse-biased by 3.3 V and leaks more. The row's limit is 200 nA and the budget 150 nA; CI reads 21.4 nA at worst.
Output leakage with out held at 0, VDDA/2, VDDA: 18.6 nA at worst (CI, ff_hot), against the datasheet's
1 uA.

## Noise (DR-12)

ngspice's .noise on the OSDI PSP devices gives totals only, so each device's share was found by
reproducing it alone at its operating point (its drain-current noise S_id from .noise) and referring it to
the input through its own transfer to out (a unit AC current across it in the whole circuit), S_id |Z_i|^2
/ |A|^2; the shares add up to the circuit's total within 0.01 nV/rtHz from 10 Hz to 1 MHz (hand decks; the
50 Ohm source resistor comes out at its 4kTR, 0.91 nV/rtHz). At 10 kHz, tt:

| device | role | ID (uA) | gm (uS) | share (nV/rtHz) | % of power |
|---|---|---|---|---|---|
| xm3 | folding sink, output side | 58.3 | 493 | 32.6 | 35.0 |
| xm4 | folding sink, mirror side | 58.4 | 494 | 32.7 | 35.2 |
| xm7, xm8 | PMOS mirror sources | 43.1 | 301 | 16.6 each | 9.1 each |
| xm1a-d, xm2a-d | input pair quarters | 3.8 | 43 | 6.6 each | 1.4 each |
| xm5, xm6 | NMOS cascodes | 43.1 | 514 | 0.8 | 0.02 |
| bias devices through vbn and vbp, rppd | | 10 | 28 to 115 | 0.3 at most | 0.00 |
| total | | | | 55.1 (sim noise before the pd drivers: 55.08; CI now 55.03) | 100 |

Hand estimate (architecture.md): the pair's thermal noise 12 nV/rtHz (13.4 here); sinks and mirror 20 to 24
thermal (28.6 here, with their currents raised for DR-1), and no flicker term: flicker is 67 % of the power
at 10 kHz (flicker corner 13 to 20 kHz; floor 35.9 nV/rtHz at 1 MHz). Three trials toward 25 nV/rtHz (hand
decks on copies): sinks and mirror W, L x2: 41.1 nV/rtHz but phase margin 54.6 deg at 20 pF (fails 55);
sinks alone x2: 43.2; sinks x2 plus pair and tail current x2 and Cc 10.8 pF: 24.8 nV/rtHz at 358 uA
quiescent, not yet run over the rest of the rows. The thermal part alone (31.6 nV/rtHz) is above 25, so
area alone can't reach it: gm1 has to rise or the sinks' gm fall. The stretch row stays unmet (pending
noise_stretch).
