# Layout of the two mirror banks

Written by `python -m modalvref.layout.report` at commit 1119289 from the layouts that `python -m modalvref layout` builds from design/vref_bandgap.toml, the items of `signoff run signoff/vref.toml --only drc,lvs,pex` in build/signoff/vref/report.json, and ngspice runs at tt, 27 C and 1.8 V.

## Cells

| cell | area (um2) | width x height (um) | unit pitch x unit height (um) | DRC | LVS | extraction |
|---|---|---|---|---|---|---|
| vref_nmirror | 3619 | 82.36 x 43.94 | shunt 1.8 x 3.05, sink 2.8 x 3.05 | pass: no violation | pass: 6 devices and 8 ports match | pass: 276.9 fF and 28450 resistors of wiring in build/signoff/vref/netlists/vref_nmirror.spice |
| vref_pmirror | 2846 | 102.02 x 27.90 | source 4.8 x 2.07 | pass: no violation | pass: 5 devices and 6 ports match | pass: 586.3 fF and 5143 resistors of wiring in build/signoff/vref/netlists/vref_pmirror.spice |

## Pattern of vref_nmirror

Top row first, a dummy at both ends of every row. Centroids are in unit pitches and row pitches from the centre of the block that holds the device.

```
vref_nmirror, top row first
dummy M5    M5    M6    M5    M3    M5    M4    M5    M5    M5    M6    M5    M3    M5    M5    M5    M4    M5    M6    M5    M3    M5    M5    dummy
dummy M5    M3    M5    M6    M5    M5    M5    M3    M5    M6    M5    M4    M5    M6    M5    M3    M5    M5    M5    M6    M5    M3    M5    dummy
dummy M5    M5    M3    M5    M6    M5    M4    M5    M5    M5    M3    M5    M6    M5    M5    M5    M4    M5    M3    M5    M6    M5    M5    dummy

dummy MC6   MC6   MC6   MC6   MC6   MC6   MC6   MC6   MC6   MC6   dummy

dummy M7    M7    dummy
```

| device | units | centroid x | centroid y |
|---|---|---|---|
| M3 | 10 | +0.000 | +0.000 |
| M4 | 5 | +0.000 | +0.000 |
| M5 | 44 | +0.000 | +0.000 |
| M6 | 10 | +0.000 | +0.000 |
| MC6 | 10 | +0.000 | +0.000 |
| M7 | 2 | +0.000 | +0.000 |

## Pattern of vref_pmirror

Top row first, a dummy at both ends of every row. Centroids are in unit pitches and row pitches from the centre of the block that holds the device.

```
vref_pmirror, top row first
dummy M12   M11   M12   M11   M12   M11   M12   M11   M10   M12   M11   M9    M12   M11   M12   M11   M13   dummy
dummy M13   M11   M12   M11   M12   M11   M12   M11   M10   M11   M12   M11   M12   M11   M12   M11   M13   dummy
dummy M13   M11   M12   M11   M12   M9    M11   M12   M10   M11   M12   M11   M12   M11   M12   M11   M12   dummy
```

| device | units | centroid x | centroid y |
|---|---|---|---|
| M9 | 2 | +0.000 | +0.000 |
| M10 | 3 | +0.000 | +0.000 |
| M11 | 22 | +0.000 | +0.000 |
| M12 | 20 | +0.000 | +0.000 |
| M13 | 4 | +0.000 | +0.000 |

## Drain currents

Each bank alone, with every port held at the node voltages of the whole reference's schematic at its operating point, in a bench of its own (modalvref.layout.currents). The schematic bank is checked against the same device in the whole reference, and the extracted bank against the schematic bank.

| device | whole reference (uA) | schematic bank (uA) | extracted bank (uA) | extracted - schematic |
|---|---|---|---|---|
| M4 | 0.15291 | 0.15291 | 0.15281 | -0.069 % |
| M5 | 1.44335 | 1.44337 | 1.44238 | -0.068 % |
| M10 | 0.46931 | 0.46931 | 0.46884 | -0.100 % |

Node voltages held: N 0.4793 V, P 0.2486 V, X 0.6063 V, G6 0.2434 V, G 1.2167 V, R 0.7751 V, S 0.6489 V, VREF 1.0362 V, IBIAS 0.5081 V.
