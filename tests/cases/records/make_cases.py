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
    "ring_width_missing": ("width_um = 0.68\n", ""),
    "garbled": ("q1 = 1\n", "q1 = \n"),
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
