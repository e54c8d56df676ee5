import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402
import make_tables  # noqa: E402
from gmid import Table, TableError  # noqa: E402

# EKV-style synthetic device with closed-form gm/ID
WIDTH = 5e-6
SLOPE = 1.3
THERMAL = 0.02585
VT0 = 0.35
SPECIFIC = 2e-6  # A per square at L = 1 um

LENGTHS = (0.5e-6, 1e-6, 2e-6)
VSBS = (0.0, 0.2)
VDSS = (0.2, 0.6, 1.0)
VGSS = tuple(round(0.01 * step, 2) for step in range(101))


def threshold(vds, vsb):
    return VT0 + 0.3 * vsb - 0.05 * vds


def model(l, vsb, vds, vgs):
    x = (vgs - threshold(vds, vsb)) / (SLOPE * THERMAL)
    soft = math.log1p(math.exp(x / 2))
    logistic = 1 / (1 + math.exp(-x / 2))
    current = SPECIFIC * (1e-6 / l) * WIDTH / 1e-6 * soft**2
    gm = current * logistic / soft / (SLOPE * THERMAL)
    return current, gm


def gm_id_exact(l, vsb, vds, vgs):
    current, gm = model(l, vsb, vds, vgs)
    return gm / current


def vgs_for_gm_id(target, l, vsb, vds):
    low, high = 0.0, 1.5
    for _ in range(200):
        middle = 0.5 * (low + high)
        if gm_id_exact(l, vsb, vds, middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def synthetic_rows():
    rows = []
    for l in LENGTHS:
        for vsb in VSBS:
            for vds in VDSS:
                for vgs in VGSS:
                    current, gm = model(l, vsb, vds, vgs)
                    gds = current * 0.1 / (l / 1e-6)
                    cgg = 8e-3 * WIDTH * l
                    rows.append({
                        "l": l, "vsb": vsb, "vds": vds, "vgs": vgs,
                        "id": current, "gm": gm, "gds": gds, "cgg": cgg,
                        "gm_id": gm / current, "id_w": current / WIDTH,
                        "gm_gds": gm / gds, "ft": gm / (2 * math.pi * cgg),
                        "vdsat": 0.05 + 0.5 * max(vgs - threshold(vds, vsb), 0),
                        "vth": threshold(vds, vsb),
                        "gamma": 0.8, "fknee": 1e6 * (1e-6 / l),
                    })
    return rows


def write_table(path, rows, columns=gmid.COLUMNS, count=None):
    count = len(rows) if count is None else count
    lines = [f"# synthetic w={WIDTH:g} rows={count}", ",".join(columns)]
    lines += [",".join(f"{row[name]:.9g}" for name in columns) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def table_file(tmp_path):
    return write_table(tmp_path / "sg13_lv_nmos_tt.csv", synthetic_rows())


# known answers

@pytest.mark.parametrize("l, vds, vsb", [(1e-6, 0.6, 0.0), (0.7e-6, 0.45, 0.1), (1.6e-6, 0.9, 0.2)])
@pytest.mark.parametrize("target", [8.0, 12.0, 20.0])
def test_lookup_matches_synthetic_device(table_file, l, vds, vsb, target):
    table = Table.from_csv(table_file)
    point = table.lookup(gm_id=target, l=l, vds=vds, vsb=vsb)
    vgs = vgs_for_gm_id(target, l, vsb, vds)
    current, _ = model(l, vsb, vds, vgs)
    assert point["vgs"] == pytest.approx(vgs, abs=2e-3)
    assert point["id_w"] == pytest.approx(current / WIDTH, rel=0.01)
    assert point["gm_gds"] == pytest.approx(target / (0.1 / (l / 1e-6)), rel=0.01)
    assert point["ft"] == pytest.approx(target * current / (2 * math.pi * 8e-3 * WIDTH * l), rel=0.01)


@pytest.mark.parametrize("vgs", [0.25, 0.363, 0.5, 0.87])
def test_lookup_vgs_matches_synthetic_device(table_file, vgs):
    table = Table.from_csv(table_file)
    l, vds, vsb = 0.7e-6, 0.45, 0.1
    point = table.lookup_vgs(vgs=vgs, l=l, vds=vds, vsb=vsb)
    current, gm = model(l, vsb, vds, vgs)
    assert point["gm_id"] == pytest.approx(gm / current, rel=0.01)
    assert point["id_w"] == pytest.approx(current / WIDTH, rel=0.01)


def test_size_gives_width_for_current(table_file):
    table = Table.from_csv(table_file)
    point = table.size(current=10e-6, gm_id=15, l=1e-6, vds=0.6)
    assert point["w"] == pytest.approx(10e-6 / point["id_w"])
    assert point["gm"] == pytest.approx(150e-6)


def test_longer_device_needs_more_width(table_file):
    table = Table.from_csv(table_file)
    short = table.size(current=10e-6, gm_id=15, l=0.5e-6, vds=0.6)
    long = table.size(current=10e-6, gm_id=15, l=2e-6, vds=0.6)
    assert long["w"] / short["w"] == pytest.approx(4.0, rel=0.01)


def test_reordered_columns_load_the_same(tmp_path, table_file):
    columns = list(gmid.COLUMNS)
    columns[4], columns[9] = columns[9], columns[4]
    moved = write_table(tmp_path / "moved.csv", synthetic_rows(), columns=columns)
    first = Table.from_csv(table_file).lookup(gm_id=12, l=1e-6, vds=0.6)
    second = Table.from_csv(moved).lookup(gm_id=12, l=1e-6, vds=0.6)
    assert second == pytest.approx(first)


# broken tables

def test_missing_file_names_it(tmp_path):
    with pytest.raises(TableError, match="sg13_lv_nmos_tt.csv"):
        Table.load("nmos", "tt", directory=tmp_path)


@pytest.mark.parametrize("device, corner", [("nokit", "tt"), ("nmos", "nokit")])
def test_unknown_device_or_corner(tmp_path, device, corner):
    with pytest.raises(TableError):
        Table.load(device, corner, directory=tmp_path)


def test_garbled_line_names_file_and_line(table_file):
    lines = table_file.read_text().splitlines()
    lines[40] = lines[40].replace(",", ",x", 1)
    table_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=r"sg13_lv_nmos_tt.csv:41"):
        Table.from_csv(table_file)


def test_short_line_fails(table_file):
    lines = table_file.read_text().splitlines()
    lines[100] = lines[100].rsplit(",", 1)[0]
    table_file.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError, match=":101:"):
        Table.from_csv(table_file)


def test_missing_column_fails(tmp_path):
    columns = [name for name in gmid.COLUMNS if name != "ft"]
    path = write_table(tmp_path / "noft.csv", synthetic_rows(), columns=columns)
    with pytest.raises(TableError, match="ft"):
        Table.from_csv(path)


@pytest.mark.parametrize("first, second", [("id_w", "gm_id"), ("vgs", "vds"), ("gm", "gds"), ("ft", "gm_gds")])
def test_swapped_data_columns_fail(tmp_path, first, second):
    rows = synthetic_rows()
    for row in rows:
        row[first], row[second] = row[second], row[first]
    path = write_table(tmp_path / "swapped.csv", rows)
    with pytest.raises(TableError):
        Table.from_csv(path)


def test_truncated_file_fails(table_file):
    lines = table_file.read_text().splitlines()
    table_file.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(TableError, match="truncated"):
        Table.from_csv(table_file)


def test_truncated_at_a_block_boundary_fails(tmp_path):
    rows = synthetic_rows()
    block = len(VSBS) * len(VDSS) * len(VGSS)
    path = write_table(tmp_path / "cut.csv", rows[:2 * block], count=len(rows))
    with pytest.raises(TableError, match="truncated"):
        Table.from_csv(path)


def test_incomplete_grid_fails(tmp_path):
    rows = synthetic_rows()
    del rows[5]
    path = write_table(tmp_path / "hole.csv", rows)
    with pytest.raises(TableError, match="grid"):
        Table.from_csv(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(TableError):
        Table.from_csv(path)


@pytest.mark.parametrize("request_args", [
    {"gm_id": 12, "l": 0.3e-6, "vds": 0.6, "vsb": 0.0},
    {"gm_id": 12, "l": 3e-6, "vds": 0.6, "vsb": 0.0},
    {"gm_id": 12, "l": 1e-6, "vds": 1.2, "vsb": 0.0},
    {"gm_id": 12, "l": 1e-6, "vds": 0.6, "vsb": 0.3},
    {"gm_id": 40, "l": 1e-6, "vds": 0.6, "vsb": 0.0},
    {"gm_id": 1, "l": 1e-6, "vds": 0.6, "vsb": 0.0},
])
def test_outside_sweep_raises(table_file, request_args):
    with pytest.raises(TableError, match="sg13_lv_nmos_tt.csv"):
        Table.from_csv(table_file).lookup(**request_args)


def test_vgs_outside_sweep_raises(table_file):
    with pytest.raises(TableError):
        Table.from_csv(table_file).lookup_vgs(vgs=1.2, l=1e-6, vds=0.6)


# generator parsing

def test_wrdata_row_mismatch_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep v(d)\n 0.0 0.05\n 0.01\n")
    with pytest.raises(ValueError, match="sweep.dat:3"):
        make_tables.parse_wrdata(path)


def test_missing_sweep_block_fails():
    with pytest.raises(ValueError, match="blocks"):
        make_tables.rows_from_blocks("nmos", "tt", [([], [])])


# real tables from make gmid

def real_table(device, corner):
    path = gmid.table_path(device, corner)
    if not path.exists():
        pytest.fail(f"{path} not built (make gmid)")
    return Table.load(device, corner)


@pytest.mark.parametrize("corner", gmid.CORNERS)
def test_real_nmos_gm_id_falls_above_threshold(corner):
    table = real_table("nmos", corner)
    vth = table.lookup_vgs(vgs=0.5, l=1e-6, vds=0.6)["vth"]
    voltages = np.arange(vth + 0.02, 1.3, 0.01)
    values = [table.lookup_vgs(vgs=v, l=1e-6, vds=0.6)["gm_id"] for v in voltages]
    assert np.all(np.diff(values) < 0)


def test_real_nmos_weak_inversion_gm_id():
    table = real_table("nmos", "tt")
    assert 20 < table.lookup_vgs(vgs=0.2, l=1e-6, vds=0.6)["gm_id"] < 35


@pytest.mark.parametrize("device", gmid.DEVICES)
def test_real_lookup_inverts_lookup_vgs(device):
    table = real_table(device, "tt")
    forward = table.lookup_vgs(vgs=0.55, l=1e-6, vds=0.6)
    back = table.lookup(gm_id=forward["gm_id"], l=1e-6, vds=0.6)
    assert back["vgs"] == pytest.approx(0.55, abs=1e-3)
    assert back["id_w"] == pytest.approx(forward["id_w"], rel=0.01)


def test_real_pmos_is_weaker_than_nmos():
    nmos = real_table("nmos", "tt").lookup(gm_id=12, l=1e-6, vds=0.6)
    pmos = real_table("pmos", "tt").lookup(gm_id=12, l=1e-6, vds=0.6)
    assert 2 < nmos["id_w"] / pmos["id_w"] < 8


# vectorised current lookup

def test_id_w_matches_lookup_vgs(table_file):
    table = Table.from_csv(table_file)
    voltages = np.array([0.25, 0.363, 0.5, 0.87])
    currents = table.id_w(voltages, 0.7e-6, 0.45, 0.1)
    for vgs, current in zip(voltages, currents):
        assert current == pytest.approx(table.lookup_vgs(vgs=vgs, l=0.7e-6, vds=0.45, vsb=0.1)["id_w"], rel=1e-9)
        assert current == pytest.approx(model(0.7e-6, 0.1, 0.45, vgs)[0] / WIDTH, rel=0.01)


def test_id_w_outside_sweep_raises(table_file):
    table = Table.from_csv(table_file)
    with pytest.raises(TableError, match="vds"):
        table.id_w(np.array([0.5, 0.6]), 1e-6, np.array([0.6, 1.1]))


def test_negative_gm_is_unusable_for_gm_figures(tmp_path):
    rows = synthetic_rows()
    for row in rows:
        if row["vgs"] < 0.05:
            row["gm"] = -row["gm"]
            row["gm_id"] = row["gm"] / row["id"]
            row["gm_gds"] = row["gm"] / row["gds"]
            row["ft"] = row["gm"] / (2 * math.pi * row["cgg"])
    table = Table.from_csv(write_table(tmp_path / "gidl.csv", rows))
    with pytest.raises(TableError, match="not positive"):
        table.lookup_vgs(vgs=0.02, l=1e-6, vds=0.6)
    assert table.id_w(0.02, 1e-6, 0.6) == pytest.approx(model(1e-6, 0.0, 0.6, 0.02)[0] / WIDTH, rel=0.01)
