# Load step and compensation of the follower

CC is 3 x 20 um x 20 um of sky130_fd_pr__cap_mim_m3_1 (1200 um2), top plates on X and bottom plates on VREF, chosen by `python -m modalvref.sizing.compensation --write`. This report is written by `python -m modalvref.sizing.compensation --report` on the schematic at 1.8 V, with the rout bench and its measure (modalvref.sim.step), against commit 5a5b3d4 for the figures without CC.

## Choice of CC

Every MIM array of equal square units of 10 um to 30 um in one to four units, smallest area first, was run at the stability row's 20 points until one held 20 % of overshoot and of ring decrement at every point.

| CC | area (um2) | worst overshoot (%) | at | worst ring (%) | at | verdict |
|---|---|---|---|---|---|---|
| 1 x 10 um x 10 um | 100 | 28.1 | sf, 0 C, 10pF | 43.6 | sf, 0 C, 10pF | misses |
| 2 x 10 um x 10 um | 200 | 29.2 | sf, 0 C, 10pF | 39.4 | sf, 0 C, 10pF | misses |
| 1 x 15 um x 15 um | 225 | 29.1 | sf, 0 C, 10pF | 38.5 | sf, 0 C, 10pF | misses |
| 3 x 10 um x 10 um | 300 | 28.2 | sf, 0 C, 10pF | 35.6 | sf, 0 C, 10pF | misses |
| 1 x 20 um x 20 um | 400 | 26.7 | sf, 0 C, 10pF | 32.5 | sf, 0 C, 10pF | misses |
| 2 x 15 um x 15 um | 450 | 25.8 | sf, 0 C, 10pF | 30.9 | sf, 0 C, 10pF | misses |
| 1 x 25 um x 25 um | 625 | 23.1 | ss, 0 C, 10pF | 26.5 | sf, 0 C, 10pF | misses |
| 3 x 15 um x 15 um | 675 | 22.2 | ss, 0 C, 10pF | 25.3 | sf, 0 C, 10pF | misses |
| 2 x 20 um x 20 um | 800 | 20.4 | ss, 0 C, 10pF | 22.8 | sf, 0 C, 10pF | misses |
| 1 x 30 um x 30 um | 900 | 19.1 | ss, 0 C, 10pF | 21.1 | ss, 0 C, 10pF | misses |
| 3 x 20 um x 20 um | 1200 | 15.5 | ss, 0 C, 10pF | 16.6 | ss, 0 C, 10pF | holds |

## Load step

Overshoot is the first swing past the settled value over the first peak's deviation from it, on the edge where the 0.2 uA load is drawn (on) and where it is released (off). Ring is the decrement of the first two swings, which a slow tail of VREF cannot hide.

| point | overshoot on / off (%) without CC | ring (%) without CC | overshoot on / off (%) | ring on / off (%) | first peak on / off (uV) | Rout on / off (Ohm) |
|---|---|---|---|---|---|---|
| tt, 0 C, 1pF | 39.8 / 42.4 | 56.5 | 0.0 / 0.0 | 0.0 / 0.0 | 6226 / 6304 | 2054 / 2054 |
| tt, 0 C, 10pF | 0.0 / 0.0 | 30.7 | 14.4 / 11.4 | 15.4 / 12.7 | 3899 / 3983 | 2054 / 2054 |
| tt, 100 C, 1pF | 21.7 / 22.1 | 36.4 | 0.0 / 0.0 | 0.0 / 0.0 | 3277 / 3292 | 3502 / 3502 |
| tt, 100 C, 10pF | 0.0 / 0.0 | 0.0 | 7.9 / 6.9 | 8.3 / 7.4 | 2039 / 2057 | 3502 / 3502 |
| ss, 0 C, 1pF | 40.6 / 43.5 | 56.9 | 0.0 / 0.0 | 0.0 / 0.0 | 6578 / 6667 | 2164 / 2164 |
| ss, 0 C, 10pF | 0.0 / 0.7 | 31.8 | 15.5 / 12.3 | 16.6 / 13.8 | 4077 / 4173 | 2164 / 2164 |
| ss, 100 C, 1pF | 20.7 / 21.0 | 34.7 | 0.0 / 0.0 | 0.0 / 0.0 | 3368 / 3385 | 3944 / 3944 |
| ss, 100 C, 10pF | 0.0 / 0.0 | 0.0 | 8.2 / 7.1 | 8.6 / 7.6 | 2068 / 2088 | 3944 / 3944 |
| ff, 0 C, 1pF | 38.5 / 41.2 | 55.9 | 0.0 / 0.0 | 0.0 / 0.0 | 6085 / 6157 | 2005 / 2005 |
| ff, 0 C, 10pF | 0.0 / 0.0 | 29.3 | 13.4 / 10.6 | 14.3 / 11.7 | 3848 / 3928 | 2005 / 2005 |
| ff, 100 C, 1pF | 22.4 / 22.9 | 37.8 | 0.0 / 0.0 | 0.0 / 0.0 | 3239 / 3254 | 3167 / 3167 |
| ff, 100 C, 10pF | 0.0 / 0.0 | 1.7 | 7.6 / 6.7 | 8.0 / 7.1 | 2044 / 2061 | 3167 / 3167 |
| sf, 0 C, 1pF | 39.7 / 42.4 | 56.8 | 0.0 / 0.0 | 0.0 / 0.0 | 6019 / 6091 | 1743 / 1743 |
| sf, 0 C, 10pF | 0.0 / 0.0 | 31.8 | 15.2 / 12.3 | 16.5 / 13.9 | 3755 / 3833 | 1743 / 1743 |
| sf, 100 C, 1pF | 25.1 / 25.6 | 40.8 | 0.0 / 0.0 | 0.0 / 0.0 | 3283 / 3298 | 2598 / 2598 |
| sf, 100 C, 10pF | 0.0 / 0.0 | 4.0 | 9.3 / 8.3 | 9.8 / 8.8 | 2078 / 2095 | 2598 / 2598 |
| fs, 0 C, 1pF | 38.4 / 41.3 | 55.1 | 0.0 / 0.0 | 0.0 / 0.0 | 7076 / 7179 | 2739 / 2741 |
| fs, 0 C, 10pF | 0.0 / 0.0 | 27.9 | 14.0 / 10.5 | 14.6 / 11.5 | 4435 / 4549 | 2739 / 2741 |
| fs, 100 C, 1pF | 17.1 / 17.7 | 31.2 | 0.0 / 0.0 | 0.0 / 0.0 | 3553 / 3574 | 4997 / 4997 |
| fs, 100 C, 10pF | 0.0 / 0.0 | 0.0 | 7.3 / 6.2 | 7.5 / 6.5 | 2173 / 2198 | 4997 / 4997 |
| tt, 27 C, 10pF | - | - | 12.2 / 10.1 | 13.0 / 11.0 | 3192 / 3242 | 2115 / 2115 |
| ss, 27 C, 10pF | - | - | 12.9 / 10.7 | 13.8 / 11.8 | 3269 / 3322 | 2246 / 2246 |
| ff, 27 C, 10pF | - | - | 11.6 / 9.5 | 12.2 / 10.3 | 3194 / 3243 | 2038 / 2038 |
| sf, 27 C, 10pF | - | - | 12.9 / 10.9 | 13.8 / 12.0 | 3029 / 3073 | 1692 / 1692 |
| fs, 27 C, 10pF | - | - | 11.8 / 9.3 | 12.3 / 10.0 | 3637 / 3707 | 2967 / 2966 |

Worst overshoot 15.5 % at ss, 0 C, 10pF (row: at most 25 %), worst ring 16.6 % at ss, 0 C, 10pF; without CC 43.5 % at ss, 0 C, 1pF. Worst output resistance at the output_resistance row's points 2967 Ohm at fs, 27 C, 10pF (stretch row: at most 500 Ohm).

## Phase margin beside the overshoot

The loop gain of the follower is taken by voltage and current injection at the gate of M7 (`python -m modalvref.sizing.follower`), and the overshoot of a second-order loop with the same phase margin is set beside the load step's.

| point | unity gain (MHz) | phase margin (deg) | damping | predicted overshoot (%) | overshoot (%) | ring (%) | predicted - overshoot (points) |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 10pF | 0.641 | 54.6 | 0.536 | 13.6 | 12.2 | 13.0 | 1.4 |
| tt, 27 C, 1pF | 4.59 | 86.3 | 1.969 | 0.0 | 0.0 | 0.0 | 0.0 |
| fs, 0 C, 10pF | 0.474 | 53.9 | 0.526 | 14.3 | 14.0 | 14.6 | 0.3 |
| fs, 0 C, 1pF | 3.35 | 86.1 | 1.915 | 0.0 | 0.0 | 0.0 | -0.0 |

## Current of M7

M7 takes the load current from the follower, so it carries least while the load is drawn.

| point | ahead of the step (uA) | settled with the load (uA) | least over the run (uA) | ahead - settled (uA) | load (uA) |
|---|---|---|---|---|---|
| fs, 0 C, 10pF | 1.082 | 0.884 | 0.831 | 0.198 | 0.200 |
| fs, 0 C, 1pF | 1.082 | 0.884 | 0.870 | 0.198 | 0.200 |

## Rows with CC in place

Worst figures of `signoff sim signoff/vref.toml BENCH --schematic` at the rows' points, at commit 5a5b3d4 without CC and on the working tree with it.

| bench | figure | without CC | at | with CC | at |
|---|---|---|---|---|---|
| temp | vref_pp_mv | 5.84 | sf, vdd 1.95 | 5.84 | sf, vdd 1.95 |
| line | dvref_line_mv | 1.01 | sf, temp 100 | 1.01 | sf, temp 100 |
| psrr | psrr_1khz_db | 50 | sf, temp 100, vdd 1.6 | 50 | sf, temp 100, vdd 1.6 |
| noise | vn_100hz_uv | 8.47 | ss, temp 0 | 8.47 | ss, temp 0 |
| startup | t_settle_us | 13.9 | sf, temp 0, vdd 1.6 | 15 | sf, temp 0, vdd 1.6 |
| startup | isu_na | 0.0204 | fs, temp 100, vdd 1.95 | 0.0204 | fs, temp 100, vdd 1.95 |
