import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}


class Drawing:
    """A small layout drawn in um, written to GDS for the script."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def tie(self, x0, y0, contacted=True):
        self.box(ACTIV, x0, y0, x0 + 1, y0 + 1)
        self.box(PSD, x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1)
        if contacted:
            self.box(CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)

    def nplus(self, x0, y0, x1, y1):
        self.box(ACTIV, x0, y0, x1, y1)

    def write(self, folder):
        path = folder / "test.gds"
        self.layout.write(str(path))
        return path


def run(path, top="top", *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), top, *options], capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stdout + done.stderr


def measured(drawing, folder):
    code, figures, text = run(drawing.write(folder))
    assert code == 0, text
    return figures


# LU.b

@pytest.mark.parametrize("gap, over", [(19.5, 0), (20.5, 1)])
def test_nplus_just_inside_and_beyond(tmp_path, gap, over):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(1 + gap - 1, 0, 1 + gap, 1)
    figures = measured(drawing, tmp_path)
    assert figures["lub_far_um"] == pytest.approx(gap, abs=0.05)
    assert figures["nplus_areas_beyond_limit"] == over


def test_known_diagonal_distance(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(13, 10, 14, 11)
    assert measured(drawing, tmp_path)["lub_far_um"] == pytest.approx(math.hypot(13, 10), abs=0.05)


def test_farthest_point_inside_a_bar(tmp_path):
    # a bar between two ties is farthest from both at its middle, on no corner of it
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.tie(41, 0)
    drawing.nplus(1.5, 0, 40.5, 1)
    assert measured(drawing, tmp_path)["lub_far_um"] == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("left, right", [(12, 17), (17, 12)])
def test_worst_of_two_areas_in_both_orders(tmp_path, left, right):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(-left, 0, -left + 1, 1)
    drawing.nplus(right, 0, right + 1, 1)
    assert measured(drawing, tmp_path)["lub_far_um"] == pytest.approx(17, abs=0.05)


def test_uncontacted_tie_does_not_count(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.tie(14, 0, contacted=False)
    drawing.nplus(16, 0, 17, 1)
    assert measured(drawing, tmp_path)["lub_far_um"] == pytest.approx(16, abs=0.05)


def test_areas_inside_nwell_do_not_count(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(5, 0, 6, 1)
    drawing.nplus(40, 0, 41, 1)
    drawing.tie(30, 0)
    drawing.box(NWELL, 25, -5, 50, 5)
    assert measured(drawing, tmp_path)["lub_far_um"] == pytest.approx(5, abs=0.05)


def test_no_nplus_gives_zero_and_says_so(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    code, figures, text = run(drawing.write(tmp_path))
    assert code == 0
    assert figures["lub_far_um"] == 0
    assert "no N+ area" in text


def test_nplus_without_any_tie_fails(tmp_path):
    drawing = Drawing()
    drawing.nplus(0, 0, 1, 1)
    assert run(drawing.write(tmp_path))[0] != 0


# wide-line spacing

def lines(layer, wide, narrow, gap, length=2.0, offset=0.0):
    """A line of width wide beside one of width narrow, gap apart, running side by side over length - offset."""
    drawing = Drawing()
    drawing.box(METAL[layer], 0, 0, wide, length)
    drawing.box(METAL[layer], wide + gap, offset, wide + gap + narrow, offset + length)
    return drawing


@pytest.mark.parametrize("gap, errors", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, errors):
    figures = measured(lines(1, 0.35, 0.2, gap), tmp_path)
    assert figures["wide_space_errors"] == errors
    assert figures["metal1_wide_space_errors"] == errors


@pytest.mark.parametrize("offset, errors", [(1.1, 0), (0.9, 1)])
def test_metal1_needs_a_run_above_one_um(tmp_path, offset, errors):
    assert measured(lines(1, 0.35, 0.2, 0.21, offset=offset), tmp_path)["wide_space_errors"] == errors


def test_metal1_narrow_lines_are_not_checked(tmp_path):
    assert measured(lines(1, 0.28, 0.2, 0.19), tmp_path)["wide_space_errors"] == 0


@pytest.mark.parametrize("gap, errors", [(0.23, 1), (0.24, 0)])
def test_metal3_beside_wide_line(tmp_path, gap, errors):
    figures = measured(lines(3, 0.45, 0.2, gap), tmp_path)
    assert figures["wide_space_errors"] == errors
    assert figures["metal3_wide_space_errors"] == errors
    assert figures["metal1_wide_space_errors"] == 0


def test_metal3_takes_its_own_width(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal3
    assert measured(lines(3, 0.35, 0.2, 0.23), tmp_path)["wide_space_errors"] == 0


@pytest.mark.parametrize("gap, errors", [(0.5, 1), (0.6, 0)])
def test_two_very_wide_lines(tmp_path, gap, errors):
    figures = measured(lines(1, 12, 12, gap, length=12), tmp_path)
    assert figures["wide_space_errors"] == errors


def test_very_wide_rule_needs_a_long_run(tmp_path):
    assert measured(lines(2, 12, 12, 0.5, length=12, offset=2.5), tmp_path)["wide_space_errors"] == 0


@pytest.mark.parametrize("layer", [2, 4, 5])
def test_upper_metals_are_read(tmp_path, layer):
    figures = measured(lines(layer, 0.45, 0.2, 0.23), tmp_path)
    assert figures[f"metal{layer}_wide_space_errors"] == 1
    assert figures["wide_space_errors"] == 1


def test_errors_add_over_layers(tmp_path):
    drawing = lines(1, 0.35, 0.2, 0.21)
    drawing.box(METAL[5], 0, 10, 0.45, 12)
    drawing.box(METAL[5], 0.68, 10, 0.88, 12)
    assert measured(drawing, tmp_path)["wide_space_errors"] == 2


# inputs that must fail

def test_missing_file_fails(tmp_path):
    code, _, text = run(tmp_path / "none.gds")
    assert code != 0 and "no such file" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert run(path)[0] != 0


def test_missing_top_cell_fails(tmp_path):
    drawing = lines(1, 0.35, 0.2, 0.23)
    code, _, text = run(drawing.write(tmp_path), top="xo_core")
    assert code != 0 and "no cell xo_core" in text


def test_layout_without_known_layers_fails(tmp_path):
    drawing = Drawing()
    drawing.box((99, 0), 0, 0, 1, 1)
    assert run(drawing.write(tmp_path))[0] != 0


@pytest.mark.parametrize("subcircuit, code", [("top", 0), ("TOP", 0), ("xo_dac", 1)])
def test_netlist_must_hold_the_top_cell(tmp_path, subcircuit, code):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {subcircuit} a b\nr1 a b 1k\n.ends\n")
    assert run(lines(1, 0.35, 0.2, 0.23).write(tmp_path), "top", "--netlist", str(netlist))[0] == code


def test_missing_netlist_fails(tmp_path):
    assert run(lines(1, 0.35, 0.2, 0.23).write(tmp_path), "top", "--netlist", str(tmp_path / "none.spice"))[0] != 0


# the rule values and layers against the kit's own deck

def kit_deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"


def test_values_match_the_kit():
    values = json.loads((kit_deck() / "sg13g2_tech_default.json").read_text())
    values = values.get("drc_rules", values)
    assert rules.LU_B_UM == values["LU_b"]
    assert rules.WIDE_METAL1 == (values["M1_e_w"], values["M1_e_cr"], values["M1_e"])
    assert rules.WIDE_METALN == (values["Mn_e_w"], values["Mn_e_cr"], values["Mn_e"])
    assert rules.WIDE_HUGE == (values["M1_f_w"], values["M1_f_cr"], values["M1_f"])
    assert rules.WIDE_HUGE == (values["Mn_f_w"], values["Mn_f_cr"], values["Mn_f"])


def test_layers_match_the_kit():
    text = (kit_deck() / "layers_def.drc").read_text()
    kit = {name: (int(layer), int(datatype)) for name, layer, datatype in
           re.findall(r"(?m)^(\w+) = get_polygons\((\d+), (\d+)\)", text)}
    assert kit["activ_drw"] == rules.ACTIV
    assert kit["cont_drw"] == rules.CONT
    assert kit["nsd_block"] == rules.NSD_BLOCK
    assert kit["psd_drw"] == rules.PSD
    assert kit["nwell_drw"] == rules.NWELL
    assert kit["pwell_block"] == rules.PWELL_BLOCK
    for name, layer in rules.METALS.items():
        assert kit[f"{name}_drw"] == layer
