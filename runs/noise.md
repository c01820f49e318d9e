# Noise budget of the first sizing

The noise budget of the recorded sizing (`design/vref_bandgap.toml`, the first sizing before the feasibility study) held against ngspice on the schematic. The figures below are the output of the two commands, run on 2026-12-25 on the tree of the commit that adds this report (8 cores), and copied here unchanged.

    .venv/bin/modal-vref size
    .venv/bin/modal-vref compare --corners

The budget total at 100 Hz agrees with the noise testbench within 2% at every corner and temperature, inside the stated 25%. The sizing misses the noise row (at most 10 uV/rtHz at 100 Hz) at 8 of its 15 points, worst 11.995 uV/rtHz from the testbench at sf, 0 C. That miss is on the pending list until the feasibility study resizes the sink and conveyor units.

## Budget (noise part of `size`)

```
noise budget at tt, 27 C, output densities at VREF, largest at 100 Hz first
device  group      transfer (V/uA)    10 Hz (uV)   100 Hz (uV)  1000 Hz (uV)    share
M3      sink                -2.101        19.281         7.365         2.889    45.6%
M4      sink                 2.624        16.679         6.372         2.501    34.1%
M1      conveyor            -2.043        11.115         4.045         1.494    13.7%
M2      conveyor             2.243         6.115         2.231         0.839     4.2%
M5      sink                0.1517         3.170         1.211         0.475     1.2%
M8      conveyor            0.1552         2.723         0.989         0.361     0.8%
M6      sink                0.1079         1.113         0.425         0.166     0.2%
M10     source               0.381         1.082         0.402         0.171     0.1%
Q1      pnp               -0.05882         0.528         0.176         0.078     0.0%
M11     source            -0.05882         0.451         0.168         0.071     0.0%
Q2      pnp                  0.381         0.318         0.152         0.124     0.0%
M7      shunt            -0.003521         0.350         0.133         0.051     0.0%
M9      source              0.1079         0.246         0.092         0.039     0.0%
M12     source           -0.003521         0.025         0.009         0.004     0.0%
M13     source                   0         0.000         0.000         0.000     0.0%
total                                     28.836        10.912         4.241
note: ff 0 C: M2: 2.68e-08 A per unit, scaled from the noise at 3e-08 A
note: fs 0 C: M2: 2.43e-08 A per unit, scaled from the noise at 1e-07 A
note: fs 100 C: M2: 6.23e-08 A per unit, scaled from the noise at 1e-07 A
note: fs 27 C: M2: 3.38e-08 A per unit, scaled from the noise at 1e-07 A

output density at 100 Hz (uV/rtHz): tt 0 C 11.21, tt 27 C 10.91, tt 100 C 9.26, ss 0 C 11.75, ss 27 C 11.37, ss 100 C 9.99, ff 0 C 10.42, ff 27 C 9.99, ff 100 C 7.69, sf 0 C 12.08, sf 27 C 11.85, sf 100 C 11.47, fs 0 C 8.76, fs 27 C 7.87, fs 100 C 6.18
gate area of each group for 10 uV/rtHz at 100 Hz at every solved point (flicker noise taken as 1 / (W L) at fixed W / L)
group       now (um^2)  needed (um^2)
conveyor           3.5           16.7
sink             150.0          190.9
shunt              4.0            0.6
source           204.0           12.1
```

## Comparison (`compare --corners`)

```
prediction against ngspice on the schematic, tt, 27 C, 1.8 V (benches core_op, noise, core_ac)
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
vn_100hz_uv uV          10.912      10.887    +0.23%        25%  within
transfer_m3 V/uA       -2.1013     -2.1027    -0.07%        10%  within
transfer_m3 is the real part at 100 Hz; its imaginary part is 0.000585 V/uA

largest contributors at 100 Hz (uV/rtHz and share of the total power)
rank  budget    density   share    ngspice   density   share
1     M3          7.365   45.6%    M3          7.378   45.9%
2     M4          6.372   34.1%    M4          6.402   34.6%
3     M1          4.045   13.7%    M1          3.917   12.9%
4     M2          2.231    4.2%    M2          2.235    4.2%
5     M5          1.211    1.2%    M5          1.209    1.2%

100 Hz density, budget against the noise bench on the schematic (uV/rtHz)
corner  T (C)   budget  ngspice    error
tt          0   11.212   11.162   +0.45%
tt         27   10.912   10.887   +0.23%
tt        100    9.264    9.136   +1.41%
ss          0   11.748   11.671   +0.66%
ss         27   11.369   11.295   +0.66%
ss        100    9.988    9.797   +1.96%
ff          0   10.420   10.444   -0.23%
ff         27    9.987    9.993   -0.06%
ff        100    7.693    7.660   +0.43%
sf          0   12.083   11.995   +0.73%
sf         27   11.850   11.789   +0.52%
sf        100   11.471   11.274   +1.75%
fs          0    8.765    8.841   -0.87%
fs         27    7.874    7.904   -0.37%
fs        100    6.177    6.123   +0.88%
```
