"""pytest set-up of pisgrid"""

import tomllib
from pathlib import Path

import pytest

pytest_plugins = ("pytester", "pisgrid.testing.misses")

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def limits():
    """Return a reader of (min, max) of a row of signoff/dac.toml."""
    rows = tomllib.loads((ROOT / "signoff" / "dac.toml").read_text())["spec"]

    def read(name):
        row = next(row for row in rows if row["name"] == name)
        return row.get("min"), row.get("max")

    return read
