import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
AXES = ["l_um", "vsb", "vds", "vgs"]
OUTPUTS = ["id_w", "gm_id", "gm_gds", "ft_hz", "cgg_w", "vth", "vdsat"]
LOGARITHMIC = {"id_w", "ft_hz"}

needs_tables = pytest.mark.skipif(
    not TABLES.is_dir(), reason="build/tables is absent (bin/suksize tables makes it)"
)


def read_table(path):
    data = np.genfromtxt(path, delimiter=",", names=True)
    return {name: np.atleast_1d(data[name]) for name in data.dtype.names}


def grid_of(table, length):
    rows = np.isclose(table["l_um"], length)
    axes = [np.unique(table[name][rows]) for name in ("vsb", "vds", "vgs")]
    shape = tuple(len(axis) for axis in axes)
    assert rows.sum() == np.prod(shape)
    index = [np.searchsorted(axis, table[name][rows]) for axis, name in zip(axes, ("vsb", "vds", "vgs"))]
    values = {}
    for name in OUTPUTS:
        cube = np.full(shape, np.nan)
        cube[tuple(index)] = table[name][rows]
        values[name] = np.log(cube) if name in LOGARITHMIC else cube
    return axes, values


def interpolate(axes, cube, point):
    # Trilinear weights over the eight corners of the cell
    total = 0.0
    corners = []
    for axis, value in zip(axes, point):
        upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
        fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        corners.append(((upper - 1, 1 - fraction), (upper, fraction)))
    for (i, wi) in corners[0]:
        for (j, wj) in corners[1]:
            for (k, wk) in corners[2]:
                total += wi * wj * wk * cube[i, j, k]
    return total


def tcl_points(path, length, points):
    lines = [
        f"lappend auto_path {{{ROOT / 'lib'}}}",
        "package require suksize",
        f"set handle [suksize::tables::load_file {{{path}}}]",
    ]
    for vsb, vds, vgs in points:
        lines.append(
            f"set point [suksize::tables::point $handle {length} {vgs!r} {vds!r} {vsb!r}]"
        )
        lines.append("puts [join [lmap name {%s} {dict get $point $name}]]" % " ".join(OUTPUTS))
    result = subprocess.run(
        ["tclsh"], input="\n".join(lines) + "\n", capture_output=True, text=True, check=True
    )
    return [list(map(float, line.split())) for line in result.stdout.splitlines()]


def check_reader(path, length, count, seed):
    axes, values = grid_of(read_table(path), length)
    rng = np.random.default_rng(seed)
    points = [tuple(float(rng.uniform(axis[0], axis[-1])) for axis in axes) for _ in range(count)]
    for point, answer in zip(points, tcl_points(path, length, points)):
        for name, got in zip(OUTPUTS, answer):
            expected = interpolate(axes, values[name], point)
            if name in LOGARITHMIC:
                expected = math.exp(expected)
            assert got == pytest.approx(expected, rel=1e-9, abs=1e-30), (name, point)


def test_reader_matches_numpy_on_fixture():
    check_reader(CASES / "table_grid.csv", 0.5, 20, 1)


@needs_tables
def test_reader_matches_numpy_on_real_table():
    check_reader(TABLES / "pfet_01v8_ss_125.csv", 0.35, 20, 2)


@needs_tables
@pytest.mark.parametrize("name", ["nfet_01v8_tt_27", "pfet_01v8_ff_m40"])
def test_real_table_columns_agree(name):
    table = read_table(TABLES / f"{name}.csv")
    assert len(table["l_um"]) == 9 * 4 * 11 * 73
    assert np.allclose(np.unique(table["l_um"]), [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2])
    for column in OUTPUTS:
        assert np.all(np.isfinite(table[column]))
    assert np.all(table["id_w"] > 0) and np.all(table["cgg_w"] > 0)
    ft = table["gm_id"] * table["id_w"] / (2 * math.pi * table["cgg_w"])
    # three rounded columns against a fourth, each to six digits
    assert np.allclose(ft, table["ft_hz"], rtol=3e-5, atol=0)
