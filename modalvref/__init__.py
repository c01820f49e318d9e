import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "design" / "vref_bandgap.toml"
LIMITS = ROOT / "signoff" / "vref.limits.toml"


class SpecificationError(ValueError):
    pass


def specification(path=LIMITS):
    """{name: row} of the [[spec]] rows of a limits file; a missing or garbled file, a spec that is not an array
    of tables or a name given twice raises SpecificationError"""
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"no specification {path}")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: {error}") from None
    if not isinstance(specs, list) or not all(isinstance(row, dict) for row in specs):
        raise SpecificationError(f"{path}: spec is not an array of tables")
    rows = {}
    for row in specs:
        if row.get("name") in rows:
            raise SpecificationError(f"{path}: row {row.get('name')!r} is given twice")
        rows[row.get("name")] = row
    return rows
