import tomllib
from pathlib import Path

TECH = tomllib.loads((Path(__file__).parent / "tech.toml").read_text())
LAYERS = {name: tuple(pair) for name, pair in TECH["layers"].items()}
