# Prediction of the first sizing

The first sizing of `design/vref_bandgap.toml` was solved on the kit device tables with `.venv/bin/modal-vref size`, and held against ngspice on the schematic with `.venv/bin/modal-vref compare`, at commit 484a89b on 2026-12-25 on 8 cores. `size` took 7.3 s and exited with 1, because margins are short. `compare` took 9.4 s, most of it the loading of the models in ngspice.

## Size

The margins are in mV, and `<` marks a margin under 50 mV. The span of VREF over three temperatures is not the drift row, which needs the temperature bench.

```
vref_bandgap.toml: Ai = 0.5, n = 2.5, m = 5, r = 0.5
corner  T (C)   I (uA)  VREF (V)   P (V)  IDD (uA)       H-M3 (mV)       H-M2 (mV)   H-M5 low (mV)  H-M5 high (mV)      H-VDD (mV)
tt          0   0.1951    1.0839   0.397      5.74          133.2           318.2           531.8           121.1           543.9 
tt         27   0.2477    1.0883   0.387      7.26           90.8           302.4           518.5            75.5           515.2 
tt        100   0.3983    1.0920   0.349     11.59          -30.2<          245.5           483.2           -55.9<          447.3 
ss          0   0.1509    1.0531   0.276      4.39          127.8           198.1           538.7           121.6           591.9 
ss         27   0.1926    1.0537   0.267      5.59           87.7           182.6           524.8            77.7           569.9 
ss        100   0.2830    1.0309   0.237      8.23          -16.6<          134.8           482.9           -41.7<          543.4 
ff          0   0.2675    1.1293   0.513      7.93          129.6           433.6           527.5           111.7           473.0 
ff         27   0.3481    1.1441   0.500     10.24           80.0           413.6           516.1            61.9           427.8 
ff        100   0.6818    1.2066   0.431     19.64          -91.5<          325.1           494.7           -97.3<          267.7 
sf          0   0.2021    1.0588   0.194      5.81          178.2           115.3           499.9           160.9           579.5 
sf         27   0.2621    1.0636   0.186      7.52          137.3           100.7           487.3           113.5           550.5 
sf        100   0.4153    1.0625   0.158     11.88           27.4<           54.3           452.1           -14.8<          491.3 
fs          0   0.2418    1.1518   0.586      7.20           59.1           506.4           573.6            53.8           446.1 
fs         27   0.3370    1.1789   0.561      9.92           -5.3<          474.8           564.5            -2.7<          382.7 
fs        100   0.6272    1.2222   0.463     18.16         -211.2<          356.7           540.9          -178.3<          242.5 
< marks a margin under 50 mV; 12 margin(s) short or unsolved
smallest margin: H-M3 -211.2 mV at fs, 100 C
VREF span over 0, 27 and 100 C (mV): tt 8.1, ss 22.8, ff 77.4, sf 4.8, fs 70.4
weak-inversion screen at tt, 27 C: ns = 2.502, ln(J1/J2) - ns ln(n/Ai) = 0.578 (passes)
```

## Prediction against ngspice

The bench `benches/core_op.sp` reaches the live state with node sets, because no start-up path is drawn yet. `h_m2_mv` is P less 2 I / gm of M4, with I and gm from ngspice's own operating point of M4.

```
prediction against ngspice on the schematic, tt, 27 C, 1.8 V (bench core_op)
figure      unit     predicted   simulated     error  tolerance  verdict
vref        V           1.0883      1.0883    -0.00%         1%  within
i_core_ua   uA         0.24771     0.24775    -0.01%        10%  within
idd_ua      uA          7.2626      7.2625    +0.00%             shown
v_r         V          0.77305     0.77305    -0.00%             shown
v_s         V          0.64833     0.64833    +0.00%             shown
v_p         V          0.38732     0.38732    +0.00%             shown
v_n         V          0.49794     0.49797    -0.00%             shown
v_x         V          0.60355     0.60354    +0.00%             shown
v_g         V           1.2251      1.2251    +0.00%             shown
h_m2_mv     mV          302.43      302.32    +0.03%             shown
vn_100hz_uv uV                                              25%  not predicted yet (noise budget)
```

## Misses

| Item | Figure | Pending row |
|---|---|---|
| H-M3 and H-M5 high under 50 mV at 100 C at every corner and at fs, 27 C | smallest -211.2 mV (H-M3 at fs, 100 C) | `modal:headroom:first_sizing` |
| 100 Hz noise density not predicted | none yet | `modal:equations:prediction_noise` |

VREF and the core current lie within their stated tolerances of 1% and 10%.
