"""pytest set-up of pisgrid"""

import tomllib
from pathlib import Path

import pytest

from pisgrid.blocks import dac_array
from pisgrid.export import export_gds
from pisgrid.primitives import unit_array

pytest_plugins = ("pytester", "pisgrid.testing.misses")

# show the values in failed asserts of the shared layout checks
pytest.register_assert_rewrite("layout_helpers")

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def limits():
    """Return a reader of (min, max) of a row of signoff/dac.toml."""
    rows = tomllib.loads((ROOT / "signoff" / "dac.toml").read_text())["spec"]

    def read(name):
        row = next(row for row in rows if row["name"] == name)
        return row.get("min"), row.get("max")

    return read


@pytest.fixture(scope="session")
def build_array(tmp_path_factory):
    """Return a builder of dac_array or unit_array_4x4 into a temporary GDS, built once each."""
    built = {}

    def build(name):
        if name not in built:
            if name == "dac_array":
                generator = unit_array.UnitArray(name, dac_array.UNITS, dac_array.SEGMENTS, dac_array.ROWS,
                                                 dict(dac_array.SEGMENT))
            else:
                generator = unit_array.UnitArray(name, **unit_array.SIZES[name])
            path = tmp_path_factory.mktemp("gds") / f"{name}.gds"
            print(f"building {name} into {path}")
            export_gds(generator.build(), str(path))
            built[name] = generator, path
        return built[name]

    return build


@pytest.fixture(scope="session")
def build_dac8(tmp_path_factory):
    """Return the path of dac8 built into a temporary GDS, once a session."""
    # import here, so that a broken block generator fails only the tests that draw the block
    from pisgrid.blocks import dac8

    path = tmp_path_factory.mktemp("gds") / "dac8.gds"
    print(f"building dac8 into {path}")
    export_gds(dac8.build(), str(path))
    return path
