import math

import pytest

from post_scripts import run_post, write_wrdata

PERIOD = 62.5e-9
STOP = 2e-6
STEP = 0.25e-9
NAMES = ["vdd", "xi", "xo", "nfloor", "idd", "nb0", "nb1", "nb2", "nb3", "nb4"]
# the post script reads the last 16 cycles
WINDOW = STOP - 16 * PERIOD


def source_peaks(floor, bits):
    return {"nfloor": floor, **{f"nb{bit}": peak for bit, peak in enumerate(bits)}}


def state(peaks, early=False):
    def values(t):
        swing = math.sin(2 * math.pi * t / PERIOD)
        # before the window the swing is twice as large, which the figures must not see
        scale = 2.0 if early and t < WINDOW - PERIOD else 1.0
        found = {"vdd": 1.2, "xi": 0.45 + scale * 0.3 * swing, "xo": 0.6 - scale * 0.4 * swing, "idd": -150e-6}
        # a source's drain swings with xo, 50 mV below its peak at the bottom, and 0.1 V higher before the window
        for name, peak in peaks.items():
            found[name] = peak - 0.025 * (1 + swing) + 0.1 * (scale - 1)
        return found
    return values


def post(folder, peaks, code, early=False):
    write_wrdata(folder / "ampcode.dat", NAMES, state(peaks, early), STOP, STEP)
    return run_post("post_ampcode.py", folder, SIGNOFF_CODE=code)


# nb3 is the highest source of all, and no code below uses it
PEAKS = source_peaks(0.80, [0.85, 0.70, 0.72, 1.00, 0.90])


def test_known_figures(tmp_path):
    code, figures = post(tmp_path, PEAKS, "16.0", early=True)
    assert code == 0
    assert figures["peak_v"] == pytest.approx(0.3, abs=1e-3)
    assert figures["xi_mean_v"] == pytest.approx(0.45, abs=1e-3)
    assert figures["xo_mean_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["mn_vds_min"] == pytest.approx(0.2, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(150, rel=1e-3)
    # code 16: the floor and bit 4 are in use, and bit 4's drain rises to 0.9 V
    assert figures["dac_vsd_min"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("signoff_code, vsd", [("1", 0.35), ("16", 0.30), ("17", 0.30), ("6", 0.40), ("0", 0.40)])
def test_worst_source_follows_the_code(tmp_path, signoff_code, vsd):
    code, figures = post(tmp_path, PEAKS, signoff_code)
    assert code == 0
    assert figures["dac_vsd_min"] == pytest.approx(vsd, abs=1e-3)


@pytest.mark.parametrize("floor, bit4, vsd", [(0.95, 0.90, 0.25), (0.90, 0.95, 0.25), (0.90, 0.80, 0.30),
                                              (0.80, 0.90, 0.30)])
def test_floor_and_bit_in_both_orders(tmp_path, floor, bit4, vsd):
    code, figures = post(tmp_path, source_peaks(floor, [0.5, 0.5, 0.5, 0.5, bit4]), "16")
    assert code == 0
    assert figures["dac_vsd_min"] == pytest.approx(vsd, abs=1e-3)


def test_missing_code_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    write_wrdata(tmp_path / "ampcode.dat", NAMES, state(PEAKS), STOP, STEP)
    code, figures = run_post("post_ampcode.py", tmp_path)
    assert code != 0
    assert not figures


def test_code_out_of_range_fails(tmp_path):
    code, figures = post(tmp_path, PEAKS, "32")
    assert code != 0
    assert not figures


def test_missing_file_fails(tmp_path):
    code, figures = run_post("post_ampcode.py", tmp_path, SIGNOFF_CODE=16)
    assert code != 0
    assert not figures


def test_missing_source_column_fails(tmp_path):
    write_wrdata(tmp_path / "ampcode.dat", NAMES[:5], state(PEAKS), STOP, STEP)
    code, figures = run_post("post_ampcode.py", tmp_path, SIGNOFF_CODE=16)
    assert code != 0
    assert not figures


@pytest.mark.parametrize("slope", [20e3, -10e3])
def test_drift_of_xo_mean(tmp_path, slope):
    # xo's mean moves by `slope` volts a second; the windows' centres lie STOP - 1 us apart
    def values(t):
        found = state(PEAKS)(t)
        found["xo"] += slope * t
        return found
    write_wrdata(tmp_path / "ampcode.dat", NAMES, values, STOP, STEP)
    code, figures = run_post("post_ampcode.py", tmp_path, SIGNOFF_CODE="16")
    assert code == 0
    assert figures["xo_drift_mv"] == pytest.approx(1e3 * slope * (STOP - 16 * PERIOD), rel=0.01)
    assert figures["xo_mean_v"] == pytest.approx(0.6 + slope * (STOP - 8 * PERIOD), abs=1e-4)
