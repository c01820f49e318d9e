# the first sizing of design/vref_bandgap.toml (commit 648ca16), kept as an input of test_noise.py: its
# conveyor unit runs below the noise table at fs, so the budget scales its noise there
kit = "sky130A"

[pnp]
device = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
layout = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
reason = """
The small unit gives about 65 mV more VBE than W3p40L3p40 at equal current
(architecture, section Headroom), and that margin goes to H-M3 and H-M2, which
bind at the sf corner. It is also the unit that passes the kit's KLayout deck
on its own."""
q1 = 1
q2 = 10
q2_rows = [3, 5, 3]
dummies = 24

[[ring]]
name = "pnp_substrate"
cell = "vref_pnp_array"
kind = "ptap"
encloses = "pnp"
net = "VSS"
width_um = 0.68

# core: I in M1 and M3, Ai = M4 / M3, n = M2 / M1, m = M5 / M3, r = M8 / M1
[core]
reason = """
First sizing, before the feasibility study. The conveyor unit is a stack of
three short lvt devices, which has the lowest VSG of the tabulated units at a
given k and so leaves the most voltage on node P for M4 at sf. Ai = 0.5 keeps
the mirror at 2 : 3 : 22 : 20. n = 2.5 keeps the supply current inside the
20 uA row at ff and 100 C, and m = 5 with r = 0.5 puts VREF near 1.09 V at tt
and 27 C with a small span over temperature at tt and sf. The margins and the
misses at 100 C are in runs/prediction.md."""
[unit.conveyor]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 0.42
l = 0.35
stack = 3

[unit.sink]
device = "sky130_fd_pr__nfet_01v8"
w = 1.0
l = 2.0

[unit.shunt]
device = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 1.0

[unit.source]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 4.0

[devices]
M1 = {unit = "conveyor", count = 2}
M2 = {unit = "conveyor", count = 5}
M3 = {unit = "sink", count = 10}
M4 = {unit = "sink", count = 5}
M5 = {unit = "sink", count = 50}
M6 = {unit = "sink", count = 10}
M7 = {unit = "shunt", count = 2}
M8 = {unit = "conveyor", count = 1}
M9 = {unit = "source", count = 2}
M10 = {unit = "source", count = 3}
M11 = {unit = "source", count = 22}
M12 = {unit = "source", count = 20}
M13 = {unit = "source", count = 4}
