# written by tests/cases/records/make_cases.py from design/vref_bandgap.toml (dummies_one_short)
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
dummies = 23

[[ring]]
name = "pnp_substrate"
cell = "vref_pnp_array"
kind = "ptap"
encloses = "pnp"
width_um = 0.68

# core: I in M1 and M3, Ai = M4 / M3, n = M2 / M1, m = M5 / M3, r = M8 / M1
[core]
reason = """
The point of the feasibility study of the core (runs/feasibility.md) with the
smallest worst-corner drift: a single lvt device of W = 1 um and L = 4 um for
M1 and M2, four units of M1, n = 3, Ai = 0.5, a sink unit of W = 2 um and
L = 2 um in ten units for M3, and M8 as one lvt device of W = 1 um and L = 2 um,
with m = 3.9 from the study's sweep of m in steps of 0.1. With the PMOS mirror
ideal the study gave 4.95 mV at sf and 1.6 V, against the 3 mV of the drift
row, and H-M2 and H-M3 short of their 50 mV margins at 100 C. Those misses are
on the pending list."""

[unit.conveyor]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 4.0

[unit.follower]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 2.0

[unit.sink]
device = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 2.0

[unit.shunt]
device = "sky130_fd_pr__nfet_01v8"
w = 2.0
l = 1.0

[unit.source]
device = "sky130_fd_pr__pfet_01v8_lvt"
w = 1.0
l = 4.0

# start-up path: S1 injects from VDD_START into N while K is high; S2 pulls K up while VREF is low, and
# S3, a copy of M3, pulls it down once the core runs, so S1 ends with its gate below its source
[unit.injector]
device = "sky130_fd_pr__nfet_01v8"
w = 0.42
l = 1.0

[unit.pullup]
device = "sky130_fd_pr__pfet_01v8"
w = 0.42
l = 20.0

[devices]
M1 = {unit = "conveyor", count = 4}
M2 = {unit = "conveyor", count = 12}
M3 = {unit = "sink", count = 10}
M4 = {unit = "sink", count = 5}
M5 = {unit = "sink", count = 39}
M6 = {unit = "sink", count = 10}
M7 = {unit = "shunt", count = 2}
M8 = {unit = "follower", count = 1}
M9 = {unit = "source", count = 2}
M10 = {unit = "source", count = 3}
M11 = {unit = "source", count = 22}
M12 = {unit = "source", count = 20}
M13 = {unit = "source", count = 4}
S1 = {unit = "injector", count = 1}
S2 = {unit = "pullup", count = 1}
S3 = {unit = "sink", count = 10}
