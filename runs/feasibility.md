# Feasibility study of the core

The study searches the core of `vref_bandgap` for the sizing with the smallest untrimmed drift at the worst corner, as the design review asked (DR-2, DR-3, DR-10), and decides whether the drift row (3 mV peak to peak over 0 C to 100 C at every corner and at 1.6 V, 1.8 V and 1.95 V) can be met. It was run on 2026-12-25 on 8 cores on the tree of the commit that adds this report. The tables below are the output of `.venv/bin/modal-vref study --jobs 7`, copied unchanged.

The screen of 4160 candidates was run in two parts by calling `modalvref.study.screen` from Python on the same candidates as `study.grid()`: the first four sink units (3328 candidates, 4935 s with 5 ngspice processes) and then the W = 2 um, L = 0.5 um sink unit (832 candidates, 1322 s with 6 processes, partly side by side with the first). Their summaries were put together, in the order of `study.grid()`, as the cache `build/study/screen.pickle` of the command, which then ran the refinement, the split of the drift and the noise (23 s with the cache in place). A run of the command from an empty `build/study` repeats the screen in one go; that run was not made.

## Method

The study testbench (Sizing, section Feasibility study) holds Q1, Q2 and M1 to M8 as kit devices and replaces the PMOS mirror M9 to M12 by sources driven by the current of M6, for the study alone. The loop is broken at the drain of M1: a current swept from 4 uA down to 20 nA in steps of 0.05 decades is forced into M3, M1 returns its current into a copy of node N, and the operating point is the crossing where the two are equal. Each temperature from 0 C to 100 C in 10 C steps is a sweep of its own. The follower is solved apart at each crossing, with m from 1.0 to 9.9 in steps of 0.1 (M3 is ten units).

Two second simulations hold the bench (tests of the study). At tt and 30 C the chosen sizing's crossing lies 1.0% above the closed-loop core current of the `core_op` testbench (0.3226 uA against 0.3195 uA) and its VREF at m = 3.9 lies 0.6 mV above (1.0196 V against 1.0189 V); the rest is the ideal mirror. The swept m agrees with a follower of whole M5 units within 0.1 mV.

Screened space, at every corner and at 1.8 V:

| Variable | Values |
|---|---|
| conveyor unit of M1, M2 and M8 (lvt, W/L in um) | 0.42/0.35, 0.42/0.5, 0.42/1, 0.42/2, 0.42/4, 1/0.35, 1/1, 1/2, 1/4, and stacks of two and three of 0.42/0.35 and 0.42/0.5 |
| sink unit of M3 to M6 (nfet_01v8, W/L in um) | 1/2, 2/2, 2/1, 1/4, 2/0.5 |
| M1, units (sets the design current) | 1, 2, 4 |
| n = M2 / M1 | 1.5, 2, 2.5, 3, 4, 5 (whole units of M2) |
| Ai = M4 / M3 | 0.4, 0.5, 0.6, 0.7 |
| m = M5 / M3 | 1.0 to 9.9 in steps of 0.1, the best one chosen for each candidate |

The twelve best candidates were then refined at 1.8 V with variants of the three best: M8 of every other lvt unit, M8 of two units (r doubled), twice the units of M1 and M2, M4 at 0.9 and 1.1 times the sink width, and M4 with its drain held at V(N) by an ideal conveyor of the study (the architecture's equal-drain fallback). The twelve best of those were simulated at 1.6 V, 1.8 V and 1.95 V. With the mirror ideal, the supply enters only through the drain voltage of M6, which sits at VDD - 0.58 V.

A candidate is kept only where every crossing is single with dT/dI < 0, H-M2 and H-M3 hold with 50 mV (2 I / gm of M4 and M1 from the kit tables), 25.5 I stays under 20 uA and VREF stays in 1.0 V to 1.3 V, everywhere. Tier 1 holds all of these but the 50 mV margins, tier 2 misses the supply budget as well.

## Result

No candidate was kept: every candidate with a clean crossing everywhere is short of the 50 mV margin of H-M2 or H-M3 somewhere, most of them at 100 C. The chosen point is the tier-1 candidate with the smallest worst-corner drift over the three supplies.

screen: 4160 candidates at every corner, 0 C to 100 C in 10 C steps, 1.8 V
screen: 4160 candidates, 3064 with one clean crossing everywhere; by tier 0 kept, 909 saturated but short of 50 mV, 1238 other

### Best of the screen at 1.8 V

| candidate | m | worst (mV) | at | tt | ss | ff | sf | fs | I (uA) | H-M3 (mV) | H-M2 (mV) | tier |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1/4 M1=4 n=4 Ai=0.7 sink 2/1 | 1.8 | 5.0 | sf, 1.8 V | 1.8 | 2.3 | 3.3 | 5.0 | 3.6 | 0.23 to 0.59 | -6 | -17 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 | 1.8 | 5.0 | fs, 1.8 V | 0.7 | 2.5 | 3.1 | 4.4 | 5.0 | 0.21 to 0.58 | -8 | -24 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 | 1.8 | 5.4 | ff, 1.8 V | 4.1 | 3.7 | 5.4 | 2.2 | 3.2 | 0.23 to 0.59 | -5 | -22 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/2 | 1.8 | 5.7 | sf, 1.8 V | 0.6 | 2.9 | 2.3 | 5.7 | 5.1 | 0.23 to 0.61 | -13 | -27 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/1 | 1.9 | 6.0 | ss, 1.8 V | 4.7 | 6.0 | 4.9 | 4.4 | 4.2 | 0.21 to 0.55 | -1 | -14 | 1 |
| 1/4 M1=2 n=2.5 Ai=0.4 sink 2/0.5 | 5.0 | 7.9 | sf, 1.8 V | 5.2 | 6.9 | 6.0 | 7.9 | 6.2 | 0.09 to 0.24 | 17 | -28 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/0.5 | 1.9 | 8.0 | ss, 1.8 V | 7.2 | 8.0 | 7.4 | 6.7 | 5.9 | 0.21 to 0.56 | -1 | -19 | 1 |
| 1/4 M1=2 n=3 Ai=0.5 sink 2/0.5 | 5.1 | 8.6 | sf, 1.8 V | 6.7 | 7.5 | 7.8 | 8.6 | 6.3 | 0.10 to 0.25 | 13 | -31 | 1 |
| 1/2 M1=2 n=4 Ai=0.7 sink 2/2 | 3.6 | 8.9 | ss, 1.8 V | 5.1 | 8.9 | 3.3 | 7.9 | 2.9 | 0.24 to 0.63 | -15 | -27 | 1 |
| 1/4 M1=4 n=3 Ai=0.6 sink 2/0.5 | 1.7 | 9.0 | sf, 1.8 V | 4.0 | 1.2 | 5.8 | 9.0 | 5.0 | 0.32 to 0.75 | -24 | -37 | 1 |
| 1/4 M1=4 n=2.5 Ai=0.5 sink 2/0.5 | 1.8 | 9.1 | ff, 1.8 V | 7.7 | 4.8 | 9.1 | 5.7 | 1.7 | 0.32 to 0.76 | -24 | -38 | 1 |
| 1/4 M1=4 n=2 Ai=0.4 sink 2/0.5 | 1.8 | 9.2 | ff, 1.8 V | 7.7 | 4.8 | 9.2 | 5.8 | 1.9 | 0.33 to 0.77 | -25 | -39 | 1 |

### Best of the refinement at 1.8 V

| candidate | m | worst (mV) | at | tt | ss | ff | sf | fs | I (uA) | H-M3 (mV) | H-M2 (mV) | tier |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8 1/2 | 3.9 | 3.9 | sf, 1.8 V | 0.9 | 3.2 | 2.2 | 3.9 | 3.8 | 0.21 to 0.58 | -8 | -24 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 M8=2 | 3.6 | 4.1 | fs, 1.8 V | 1.9 | 1.5 | 3.7 | 3.1 | 4.1 | 0.23 to 0.59 | -5 | -22 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/1 M8=2 | 3.8 | 4.1 | sf, 1.8 V | 3.1 | 3.9 | 3.9 | 4.1 | 2.4 | 0.23 to 0.59 | -6 | -17 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 M8 1/2 | 3.7 | 4.6 | ff, 1.8 V | 2.4 | 0.6 | 4.6 | 3.3 | 4.0 | 0.23 to 0.59 | -5 | -22 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/1 M8 1/2 | 3.9 | 4.6 | ff, 1.8 V | 2.9 | 2.9 | 4.6 | 4.3 | 2.6 | 0.23 to 0.59 | -6 | -17 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8=2 | 3.8 | 4.7 | sf, 1.8 V | 1.4 | 4.3 | 1.5 | 4.7 | 3.8 | 0.21 to 0.58 | -8 | -24 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/1 | 1.8 | 5.0 | sf, 1.8 V | 1.8 | 2.3 | 3.3 | 5.0 | 3.6 | 0.23 to 0.59 | -6 | -17 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8 0.42/2 | 1.6 | 5.0 | fs, 1.8 V | 1.9 | 4.3 | 3.8 | 4.9 | 5.0 | 0.21 to 0.58 | -8 | -24 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 | 1.8 | 5.0 | fs, 1.8 V | 0.7 | 2.5 | 3.1 | 4.4 | 5.0 | 0.21 to 0.58 | -8 | -24 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 | 1.8 | 5.4 | ff, 1.8 V | 4.1 | 3.7 | 5.4 | 2.2 | 3.2 | 0.23 to 0.59 | -5 | -22 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/2 | 1.8 | 5.7 | sf, 1.8 V | 0.6 | 2.9 | 2.3 | 5.7 | 5.1 | 0.23 to 0.61 | -13 | -27 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/1 | 1.9 | 6.0 | ss, 1.8 V | 4.7 | 6.0 | 4.9 | 4.4 | 4.2 | 0.21 to 0.55 | -1 | -14 | 1 |

### Best at 1.6 V, 1.8 V and 1.95 V (span of each corner: the largest over the three supplies)

| candidate | m | worst (mV) | at | tt | ss | ff | sf | fs | I (uA) | H-M3 (mV) | H-M2 (mV) | tier |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8 1/2 | 3.9 | 4.9 | sf, 1.6 V | 1.7 | 4.0 | 2.7 | 4.9 | 4.7 | 0.20 to 0.58 | -9 | -25 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 M8=2 | 3.6 | 5.1 | fs, 1.6 V | 2.7 | 2.5 | 4.4 | 4.4 | 5.1 | 0.22 to 0.59 | -7 | -23 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 M8 1/2 | 3.7 | 5.2 | ff, 1.95 V | 3.1 | 1.7 | 5.2 | 5.0 | 4.9 | 0.22 to 0.59 | -7 | -23 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8=2 | 3.8 | 5.4 | sf, 1.95 V | 2.2 | 5.1 | 2.1 | 5.4 | 5.0 | 0.20 to 0.58 | -9 | -25 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/1 M8=2 | 3.8 | 5.4 | sf, 1.6 V | 4.2 | 4.9 | 4.7 | 5.4 | 3.3 | 0.23 to 0.59 | -7 | -18 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/1 M8 1/2 | 3.9 | 5.8 | sf, 1.6 V | 3.9 | 3.9 | 5.3 | 5.8 | 3.3 | 0.23 to 0.59 | -7 | -18 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 | 1.8 | 6.2 | ff, 1.95 V | 5.0 | 5.0 | 6.2 | 3.0 | 3.9 | 0.22 to 0.59 | -7 | -23 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8 0.42/2 | 1.6 | 6.2 | sf, 1.6 V | 2.6 | 5.1 | 4.3 | 6.2 | 5.8 | 0.20 to 0.58 | -9 | -25 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/1 | 1.8 | 6.5 | sf, 1.6 V | 2.7 | 3.3 | 3.9 | 6.5 | 4.3 | 0.23 to 0.59 | -7 | -18 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 | 1.9 | 6.9 | ss, 1.95 V | 4.4 | 6.9 | 3.7 | 6.2 | 3.1 | 0.20 to 0.58 | -9 | -25 | 1 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/1 | 1.9 | 7.1 | ss, 1.95 V | 5.8 | 7.1 | 5.6 | 5.2 | 4.9 | 0.21 to 0.56 | -2 | -15 | 1 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/2 | 1.8 | 7.1 | sf, 1.6 V | 1.3 | 3.6 | 3.0 | 7.1 | 6.7 | 0.23 to 0.61 | -14 | -28 | 1 |

### Chosen point


chosen: 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8 1/2, m = 3.9, worst span 4.95 mV at sf, 1.6 V

| corner | 1.6 V | 1.8 V | 1.95 V |
|---|---|---|---|
| tt | 0.65 | 0.88 | 1.75 |
| ss | 2.35 | 3.23 | 4.04 |
| ff | 2.32 | 2.16 | 2.71 |
| sf | 4.95 | 3.87 | 4.13 |
| fs | 4.70 | 3.76 | 3.24 |

### Span of each corner with an m of its own, as a trim of M5 would give (mV, m)

| corner | 1.6 V | 1.8 V | 1.95 V |
|---|---|---|---|
| tt | 0.65 at 3.9 | 0.88 at 3.9 | 0.40 at 3.8 |
| ss | 2.35 at 3.9 | 2.08 at 3.8 | 2.19 at 3.7 |
| ff | 2.32 at 3.9 | 2.16 at 3.9 | 2.51 at 3.8 |
| sf | 4.00 at 4.0 | 3.87 at 3.9 | 4.07 at 3.8 |
| fs | 1.96 at 4.2 | 2.20 at 4.1 | 2.16 at 4.0 |

### Split of the span at 1.8 V (mV): MOS and PNP at their own corners; the last column is the candidate with M4 at V(N), at its own best m = 3.8

| corner | span | curvature of tt | PNP corner | MOS corner | rest | span with M4 at V(N) |
|---|---|---|---|---|---|---|
| tt | 0.88 | 0.88 | 0.00 | 0.00 | 0.00 | 4.98 |
| ss | 3.23 | 0.88 | 0.22 | 2.59 | 0.02 | 4.29 |
| ff | 2.16 | 0.88 | 0.23 | 2.07 | 0.03 | 4.98 |
| sf | 3.87 | 0.88 | 1.13 | 3.78 | 0.41 | 8.09 |
| fs | 3.76 | 0.88 | 0.48 | 4.65 | 0.21 | 7.65 |

### VREF against temperature at 1.8 V (V)

| T (C) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 0 | 1.0194 | 1.0135 | 1.0238 | 1.0107 | 1.0222 |
| 10 | 1.0195 | 1.0144 | 1.0233 | 1.0119 | 1.0212 |
| 20 | 1.0195 | 1.0151 | 1.0228 | 1.0128 | 1.0204 |
| 30 | 1.0196 | 1.0156 | 1.0224 | 1.0135 | 1.0197 |
| 40 | 1.0196 | 1.0161 | 1.0222 | 1.0140 | 1.0191 |
| 50 | 1.0197 | 1.0164 | 1.0221 | 1.0142 | 1.0187 |
| 60 | 1.0199 | 1.0167 | 1.0221 | 1.0142 | 1.0184 |
| 70 | 1.0200 | 1.0168 | 1.0223 | 1.0139 | 1.0184 |
| 80 | 1.0202 | 1.0167 | 1.0228 | 1.0132 | 1.0185 |
| 90 | 1.0203 | 1.0162 | 1.0234 | 1.0121 | 1.0188 |
| 100 | 1.0202 | 1.0153 | 1.0242 | 1.0103 | 1.0194 |

### Predicted 100 Hz noise (uV/rtHz), noise budget on the loop solver

| candidate | m | tt, 27 C | largest over corners at 0, 27, 100 C |
|---|---|---|---|
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8 1/2 | 3.9 | 7.49 | 8.08 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 M8=2 | 3.6 | 12.79 | 13.24 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/0.5 M8 1/2 | 3.7 | 12.77 | 13.24 |
| 1/4 M1=4 n=3 Ai=0.5 sink 2/2 M8=2 | 3.8 | 7.50 | 8.09 |
| 1/4 M1=4 n=4 Ai=0.7 sink 2/1 M8=2 | 3.8 | 9.88 | 10.30 |

## Causes of the drift

At the chosen point the MOS corner makes nearly all of the drift. With the PNP held at tt, the MOS corner alone adds 2.1 mV to 4.7 mV of span to the tt curve, while the PNP corner with the MOS held at tt adds 0.2 mV to 1.1 mV, and the tt curve has 0.9 mV of curvature by itself. In the combined model library that the sign-off uses, the PNP's corner moves only its current gain (the parameter sw_nw_rs_mult), so VBE2 of the ten Q2 units at 0.5 uA moves by at most 1.3 mV from tt at 50 C (sf) and its change over 0 C to 100 C by at most 0.5 mV. The larger PNP corners quoted by the architecture (VBE2 6.3 mV above tt at ss and 6.5 mV below at ff at 50 C) belong to the older ngspice library of the kit, where the saturation current moves with the corner; they do not apply to this sign-off.

The levers seen in the screen:

- The conveyor unit sets the curvature. Long single devices (1/4 and 0.42/2) lead the screen; the stack of three 0.42/0.35 devices of the first sizing gives 33 mV to 61 mV at ss, ff and fs with its best m, where it leaks when hot.
- m / r trades the corners against each other, and a separate M8 unit of W = 1 um and L = 2 um moves the best m from 1.8 to 3.9 and lowers the worst corner from 5.0 mV to 3.9 mV at 1.8 V.
- The ratio error of M4 at its low drain voltage is part of the balance: with M4 held at V(N) and m chosen again (3.8), the worst corner rises from 3.9 mV to 8.1 mV (sf), so the equal-drain fallback does not help the drift.
- Against their base candidates (5.0 mV to 5.4 mV at 1.8 V), two units of M8 lower the worst corner to 4.1 mV to 4.7 mV, while M4 at 1.1 times the sink width (6.3 mV to 7.3 mV), at 0.9 times (27 mV to 32 mV) and twice the units of M1 and M2 (56 mV to 64 mV, over the supply budget) raise it.
- H-M3 binds at 100 C: VBE1 falls to about 0.67 V while VGS3 of nfet_01v8 stays near 0.45 V. A wider sink unit lowers VGS3 (2/0.5 against 1/2 is about 48 mV at 25 nA and 100 C), but short sinks widen the spread at ff.

## Prediction of the chosen sizing against ngspice

`modal-vref size`, `modal-vref compare`, `python -m modalvref.loop` and `signoff sim signoff/vref.toml noise --schematic` on the chosen sizing, with the real PMOS mirror:

```
vref_bandgap.toml: Ai = 0.5, n = 3, m = 3.9, r = 0.25
corner  T (C)   I (uA)  VREF (V)   P (V)  IDD (uA)       H-M3 (mV)       H-M2 (mV)   H-M5 low (mV)  H-M5 high (mV)      H-VDD (mV)
tt          0   0.2326    1.0184   0.266      6.83          176.5           190.1           550.8           111.7           599.7 
tt         27   0.3102    1.0188   0.256      9.06          137.4           172.5           540.3            64.5           569.5 
tt        100   0.5465    1.0207   0.222     15.78           29.1<          117.7           514.1           -61.2<          487.4 
ss          0   0.2234    1.0123   0.180      6.43          163.4           104.5           566.2           100.5           614.3 
ss         27   0.3051    1.0142   0.170      8.74          124.1            86.3           557.0            51.3           582.1 
ss        100   0.5340    1.0150   0.136     15.18           17.6<           32.4<          530.1           -76.2<          504.0 
ff          0   0.2339    1.0231   0.353      7.02          190.0           276.6           533.7           123.6           587.0 
ff         27   0.3075    1.0223   0.343      9.16          151.5           259.4           522.5            78.1           558.1 
ff        100   0.5480    1.0256   0.308     16.11           40.8<          203.7           496.9           -48.9<          471.1 
sf          0   0.2415    1.0093   0.121      6.93          209.8            45.1<          519.0           147.9           620.2 
sf         27   0.3326    1.0118   0.111      9.49          170.6            27.2<          510.3            96.9           587.3 
sf        100   0.5776    1.0094   0.081     16.38           65.8           -23.1<          484.0           -35.5<          513.3 
fs          0   0.2023    1.0216   0.419      6.11          144.5           343.1           578.0            77.0           587.0 
fs         27   0.2647    1.0200   0.409      7.94          106.1           326.0           566.3            32.5<          559.2 
fs        100   0.4686    1.0222   0.372     13.91           -5.9<          268.0           538.7           -90.5<          473.0 
< marks a margin under 50 mV; 14 margin(s) short or unsolved
smallest margin: H-M5 high -90.5 mV at fs, 100 C
VREF span over 0, 27 and 100 C (mV): tt 2.3, ss 2.7, ff 3.4, sf 2.6, fs 2.2
weak-inversion screen at tt, 27 C: ns = 2.248, ln(J1/J2) - ns ln(n/Ai) = 0.577 (passes)

```

```
prediction against ngspice on the schematic, tt, 27 C, 1.8 V (benches core_op, noise, core_ac)
figure      unit     predicted   simulated     error  tolerance  verdict
vref        V           1.0188      1.0189    -0.01%         1%  within
i_core_ua   uA         0.31024     0.31037    -0.04%        10%  within
idd_ua      uA          9.0586      9.0619    -0.04%             shown
v_r         V          0.77962     0.77964    -0.00%             shown
v_s         V           0.6544     0.65441    -0.00%             shown
v_p         V          0.25594     0.25592    +0.01%             shown
v_n         V          0.47797     0.47797    +0.00%             shown
v_x         V          0.62403     0.62406    -0.00%             shown
v_g         V           1.2026      1.2026    +0.00%             shown
h_m2_mv     mV          172.45      172.46    -0.01%             shown
vn_100hz_uv uV          7.4893      7.4801    +0.12%        25%  within
transfer_m3 V/uA       -1.6782     -1.6749    +0.20%        10%  within
transfer_m3 is the real part at 100 Hz; its imaginary part is 0.000864 V/uA

largest contributors at 100 Hz (uV/rtHz and share of the total power)
rank  budget    density   share    ngspice   density   share
1     M3          5.277   49.6%    M3          5.276   49.8%
2     M4          4.958   43.8%    M4          4.971   44.2%
3     M1          1.318    3.1%    M1          1.251    2.8%
4     M5          0.826    1.2%    M5          0.822    1.2%
5     M2          0.749    1.0%    M2          0.748    1.0%
```

```
outer loop of vref_bandgap broken at the drain of M1, 1.8 V (bench loop)
corner   temp  crossings  sense                 I (uA)  V(P) (V)  P-vdsat4 (mV)  |dT/dlnI|  verdict
tt          0          1  falling               0.2326    0.2660          228.4      0.226  passes
tt         27          1  falling               0.3104    0.2559          213.9      0.258  passes
tt        100          1  falling               0.5462    0.2217          166.9      0.319  passes
ss          0          1  falling               0.2234    0.1804          142.8      0.212  passes
ss         27          1  falling               0.3054    0.1697          127.5      0.249  passes
ss        100          1  falling               0.5338    0.1363           81.4      0.322  passes
ff          0          1  falling               0.2342    0.3525          315.1      0.241  passes
ff         27          1  falling               0.3073    0.3430          301.1      0.269  passes
ff        100          1  falling               0.5479    0.3077          253.1      0.326  passes
sf          0          1  falling               0.2417    0.1211           83.5      0.209  passes
sf         27          1  falling               0.3330    0.1108           68.4      0.250  passes
sf        100          1  falling               0.5774    0.0809           25.7      0.338  passes
fs          0          1  falling               0.2024    0.4188          381.6      0.248  passes
fs         27          1  falling               0.2644    0.4092          367.6      0.277  passes
fs        100          1  falling               0.4686    0.3718          317.9      0.370  passes
worst point: sf, 100 C, P - vdsat4 = 25.7 mV, passes
```

```
noise tt temp=0: vn_100hz_uv=7.6959
noise tt temp=27: vn_100hz_uv=7.4801
noise tt temp=100: vn_100hz_uv=7.389
noise ss temp=0: vn_100hz_uv=8.0877
noise ss temp=27: vn_100hz_uv=7.7283
noise ss temp=100: vn_100hz_uv=7.328
noise ff temp=0: vn_100hz_uv=7.3416
noise ff temp=27: vn_100hz_uv=7.2143
noise ff temp=100: vn_100hz_uv=7.2239
noise sf temp=0: vn_100hz_uv=7.9725
noise sf temp=27: vn_100hz_uv=7.5161
noise sf temp=100: vn_100hz_uv=6.7418
noise fs temp=0: vn_100hz_uv=7.2437
noise fs temp=27: vn_100hz_uv=7.0745
noise fs temp=100: vn_100hz_uv=6.3208
row noise, met on the schematic: 8.087683 uV/rtHz (at most 10) at ss temp=0; 15 values from 6.3208 to 8.0877
```

The loop check finds one falling crossing at every corner and temperature, and M4 saturated by the model's own vdsat (25.7 mV at sf and 100 C). The margin H-M2 of the tables, which takes 2 I / gm of M4, is 23 mV short there. The noise bench meets the noise row at all 15 points of the row on the schematic (at most 8.09 uV/rtHz, at ss and 0 C), and the budget predicts 8.08 uV/rtHz there.

## Decision

No sizing of this architecture in the screened space meets the 3 mV drift row at every corner. The best worst-corner drift is 4.95 mV, at sf and 1.6 V, for the chosen point with the PMOS mirror ideal; at 1.8 V its corners are 0.9 mV (tt) to 3.9 mV (sf). This is the first recorded attempt under the specification's rule for an unreachable row, and the drift row stays on the pending list with that figure. The chosen point also leaves H-M2 and H-M3 short of their 50 mV margins at 100 C (H-M2 down to -23 mV at sf and H-M3 down to -6 mV at fs in the loop solver) and M8 out of saturation at 100 C (H-M5 high down to -90 mV at fs), and those misses are listed too. The temperature bench of the whole reference, with its real PMOS mirror, decides the figure that the sign-off judges.

A trim of m would not close the gap: with an m of its own at every corner and supply, sf still spans 3.9 mV to 4.1 mV (table above), so the drift at sf is a bow within the corner and not a tilt between corners. At sf, P is lowest (81 mV to 121 mV in the loop solver) and M4 works at the edge of saturation, but holding M4 at V(N) makes sf worse (8.1 mV), so the bow does not come from M4 alone.

The second attempt will keep the topology and change two things, for these reasons:

1. The sink mirror M3 to M6 of sky130_fd_pr__nfet_01v8_lvt. Diode-connected at 25 nA and 100 C, a W = 1 um, L = 2 um unit has VGS 0.332 V against 0.429 V for nfet_01v8 (ngspice, tt), so H-M3 gains about 100 mV, which is the margin that every candidate of the screen misses at 100 C. The kit tables get the lvt NMOS units first, so that the study can judge the margins.
2. The follower unit and count of M8 swept together with the conveyor unit for every candidate, not only for the three best. A separate M8 unit was the one lever of the refinement that lowered the bow (5.0 mV to 3.9 mV at 1.8 V), because it sets the inversion level of M8 against that of M1, which is what the gain's temperature dependence follows. The study will also add lvt units of W = 1 um and L = 3 um and 6 um, between and beyond the best two.
