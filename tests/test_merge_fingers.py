import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "merge_fingers.py")

NETLIST = """\
* cell, extracted by Magic
.subckt cell a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.3p pd=2.6u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X5 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X6 b vss cap_cmim l=10u w=10u
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def parameters(fields):
    return {key: float(number) for key, number in (field.split("=") for field in fields[6:] if "=" in field)
            if key != "pre_layout"}


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST))
    three = [fields for fields in merged if parameters(fields)["ng"] == 3]
    assert len(three) == 1
    values = parameters(three[0])
    assert values["w"] == pytest.approx(3e-6)
    assert values["ad"] + values["as"] == pytest.approx(0.7e-12 + 0.7e-12)
    assert values["pd"] + values["ps"] == pytest.approx(5.4e-6 + 5.4e-6)
    assert sorted((three[0][1], three[0][3])) == ["a", "vss"]


def test_other_nets_lengths_and_finger_widths_stay_apart():
    merged = devices(merge_fingers.merge(NETLIST))
    # the three 1 um fingers on a, the one on b, the 2 um finger and the long device
    assert len(merged) == 4
    widths = sorted(parameters(fields)["w"] for fields in merged)
    assert widths == pytest.approx([1e-6, 1e-6, 2e-6, 3e-6])


def test_other_lines_are_kept():
    text = merge_fingers.merge(NETLIST)
    assert "X6 b vss cap_cmim l=10u w=10u" in text
    assert "C0 a vss 1.5f" in text
    assert ".subckt cell a b g vdd vss" in text


def test_device_count_and_total_width_kept():
    merged = devices(merge_fingers.merge(NETLIST))
    assert sum(parameters(fields)["ng"] for fields in merged) == 6
    assert sum(parameters(fields)["w"] for fields in merged) == pytest.approx(7e-6)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("w=2u", "w=2x"),
    lambda text: text.replace(" ad=0.4p", ""),
    lambda text: text.replace("pd=1.4u as=0.2p ps=1.4u w=1u l=2u", "pd=1.4u as=0.2p ps=1.4u w=1u l=2u 7"),
    lambda text: text.replace(".subckt cell a b g vdd vss\n", ""),
    lambda text: "\n".join(line for line in text.splitlines() if "sg13_lv" not in line),
])
def test_garbled_netlist_fails(damage):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(damage(NETLIST))


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
