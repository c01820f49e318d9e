# written by tests/cases/records/make_cases.py from design/vref_bandgap.toml (dummies_as_text)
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
dummies = "24"

[[ring]]
name = "pnp_substrate"
cell = "vref_pnp_array"
kind = "ptap"
encloses = "pnp"
width_um = 0.68
