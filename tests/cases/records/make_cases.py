# writes the garbled sizing records of test_record.py, each the design record with one field broken
from pathlib import Path

HERE = Path(__file__).parent
RECORD = HERE.parents[2] / "design" / "vref_bandgap.toml"

EDITS = {
    "missing_q2": ("q2 = 10\n", ""),
    "q2_not_whole": ("q2 = 10\n", "q2 = 10.5\n"),
    "dummies_as_text": ("dummies = 24\n", 'dummies = "24"\n'),
    "device_nokit": ('device = "sky130_fd_pr__pnp_05v5_W0p68L0p68"', 'device = "nokit"'),
    "kit_nokit": ('kit = "sky130A"', 'kit = "nokit"'),
    "dummies_one_short": ("dummies = 24\n", "dummies = 23\n"),
    "ring_width_missing": ('encloses = "pnp"\nnet = "VSS"\nwidth_um = 0.68\n', 'encloses = "pnp"\nnet = "VSS"\n'),
    "ring_net_missing": ('encloses = "pfet"\nnet = "VDD"\n', 'encloses = "pfet"\n'),
    "ring_net_garbled": ('net = "VDD"\n', 'net = "V DD"\n'),
    "ring_well_around_nfet": ('kind = "ntap"\nencloses = "pfet"\n', 'kind = "ntap"\nencloses = "nfet"\n'),
    "ring_encloses_unknown": ('encloses = "nfet"\n', 'encloses = "nmos"\n'),
    "ring_name_twice": ('name = "pmirror_well"\n', 'name = "nmirror_substrate"\n'),
    "garbled": ("q1 = 1\n", "q1 = \n"),
    "m4_missing": ('M4 = {unit = "sink", count = 5}\n', ""),
    "m10_off_ratio": ('M10 = {unit = "source", count = 3}', 'M10 = {unit = "source", count = 4}'),
    "m6_not_m3": ('M6 = {unit = "sink", count = 10}', 'M6 = {unit = "sink", count = 9}'),
    "m8_own_unit": ('M8 = {unit = "follower", count = 1}', 'M8 = {unit = "sink", count = 1}'),
    "unit_undefined": ('M7 = {unit = "shunt", count = 2}', 'M7 = {unit = "nokit", count = 2}'),
    "unit_device_nokit": ('[unit.shunt]\ndevice = "sky130_fd_pr__nfet_01v8"', '[unit.shunt]\ndevice = "nokit"'),
    "stack_four": ('[unit.conveyor]\ndevice = "sky130_fd_pr__pfet_01v8_lvt"\nw = 1.0\nl = 4.0\n',
                   '[unit.conveyor]\ndevice = "sky130_fd_pr__pfet_01v8_lvt"\nw = 1.0\nl = 4.0\nstack = 4\n'),
    "count_zero": ('M7 = {unit = "shunt", count = 2}', 'M7 = {unit = "shunt", count = 0}'),
    "m5_all_of_m7": ('M5 = {unit = "sink", count = 44}', 'M5 = {unit = "sink", count = 100}'),
    "core_missing": ("[core]\n", "[notes]\n"),
    "startup_three_nodes": ('nodes = ["VDD_START", "K", "R", "VSS_START"]', 'nodes = ["VDD_START", "K", "R"]'),
    "startup_on_vdd": ('nodes = ["K", "Z", "VDD_START", "VDD_START"]', 'nodes = ["K", "Z", "VDD", "VDD_START"]'),
    "startup_well_on_vss": ('nodes = ["K", "Z", "VSS_START", "VSS_START"]', 'nodes = ["K", "Z", "VSS_START", "VSS"]'),
    "cascode_pmos": ('MC6 = {unit = "sink", count = 10}', 'MC6 = {unit = "source", count = 10}'),
    "shunt_without_template": ('[unit.shunt]\ndevice = "sky130_fd_pr__nfet_01v8"', '[unit.shunt]\ndevice = "sky130_fd_pr__nfet_g5v0d10v5"'),
    "shunt_as_pmos": ('[unit.shunt]\ndevice = "sky130_fd_pr__nfet_01v8"', '[unit.shunt]\ndevice = "sky130_fd_pr__pfet_01v8"'),
}


def cases():
    base = RECORD.read_text()
    for name, (old, new) in EDITS.items():
        if base.count(old) != 1:
            raise SystemExit(f"{name}: {old!r} is not found once in {RECORD}")
        header = f"# written by tests/cases/records/make_cases.py from design/vref_bandgap.toml ({name})\n"
        yield name, header + base.replace(old, new)


if __name__ == "__main__":
    for name, text in cases():
        (HERE / f"{name}.toml").write_text(text)
