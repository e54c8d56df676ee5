import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rhigh_implants.py"

ACTIV, PSD, NSD, EXTBLOCK, POLYRES = (1, 0), (14, 0), (7, 0), (111, 0), (128, 0)


def write(folder, boxes, top="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / "test.gds"
    layout.write(str(path))
    return path


def run(path, top="top"):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), top], capture_output=True, text=True)


def region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(layout.top_cell().begin_shapes_rec(index))
    result.merge()
    return result


def resistor(x):
    """One rhigh as Magic writes it: the body on PolyRes, pSD 0.18 um around the poly with its heads."""
    return [(POLYRES, (x - 0.25, -10, x + 0.25, 10)), (PSD, (x - 0.43, -10.61, x + 0.43, 10.61))]


def test_implants_equal_the_resistor_psd(tmp_path):
    path = write(tmp_path, resistor(0) + resistor(5))
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert "2 resistor areas" in done.stdout
    psd = region(path, PSD)
    for layer in (NSD, EXTBLOCK):
        implant = region(path, layer)
        assert implant.count() == 2
        assert (implant ^ psd).is_empty()


def test_tie_psd_gets_no_implant(tmp_path):
    # a substrate tie beside the resistor keeps its pSD alone
    tie = [(ACTIV, (10, 0, 11, 1)), (PSD, (9.9, -0.1, 11.1, 1.1))]
    path = write(tmp_path, resistor(0) + tie)
    assert run(path).returncode == 0
    assert region(path, NSD).bbox() == db.Box(-430, -10610, 430, 10610)
    assert region(path, EXTBLOCK).bbox() == db.Box(-430, -10610, 430, 10610)


def test_psd_over_activ_fails(tmp_path):
    path = write(tmp_path, resistor(0) + [(ACTIV, (-0.4, 10.3, 0.4, 10.6))])
    done = run(path)
    assert done.returncode != 0
    assert "Activ" in done.stderr
    assert region(path, NSD).is_empty()


def test_body_outside_psd_fails(tmp_path):
    path = write(tmp_path, [(POLYRES, (-0.25, -10, 0.25, 10)), (PSD, (-0.43, -5, 0.43, 5))])
    assert run(path).returncode != 0


@pytest.mark.parametrize("boxes, top", [
    ([(PSD, (0, 0, 1, 1))], "top"),
    (resistor(0), "other"),
])
def test_no_resistor_or_wrong_cell_fails(tmp_path, boxes, top):
    done = run(write(tmp_path, boxes), top)
    assert done.returncode != 0
    assert "rhigh_implants:" in done.stderr


def test_missing_and_garbled_files_fail(tmp_path):
    assert run(tmp_path / "none.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    done = run(garbled)
    assert done.returncode != 0
    assert "not readable" in done.stderr
