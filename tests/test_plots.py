import subprocess
import sys
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots" / "model_plots.py"
sys.path.insert(0, str(SCRIPT.parent))

from model_plots import InputError, read_envelope, read_phase_noise  # noqa: E402

ENVELOPE = "time_ms,peak_v,code\n0,0.002,32\n0.25,0.4375,32\n4.096,0.6,16\n8.192,0.318,24\n"
PHASE_NOISE = "offset_hz,dbc_hz\n10,-98.5\n1000,-141.25\n1e5,-160\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_envelope_reads_back(tmp_path):
    rows = read_envelope(write(tmp_path, "envelope.csv", ENVELOPE))
    assert rows == [(0.0, 0.002, 32), (0.25, 0.4375, 32), (4.096, 0.6, 16), (8.192, 0.318, 24)]
    assert all(isinstance(row[2], int) for row in rows)


def test_phase_noise_reads_back(tmp_path):
    rows = read_phase_noise(write(tmp_path, "phase_noise.csv", PHASE_NOISE))
    assert rows == [(10.0, -98.5), (1000.0, -141.25), (1e5, -160.0)]


@pytest.mark.parametrize("line", [
    "9,0.3x,16",     # not a number
    "9,0.3",         # field missing
    "9,0.3,16,1",    # field too many
    "9;0.3;16",      # wrong separator
    "9,nan,16",
    "9,0.3,16.5",    # code not whole
    "9,0.3,33",      # code above the leg
    "9,-0.1,16",
    "8,0.3,16",      # time does not rise
    "",              # blank line inside the data
])
def test_envelope_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, "envelope.csv", ENVELOPE + line + "\n9.5,0.3,16\n")
    with pytest.raises(InputError):
        read_envelope(path)


@pytest.mark.parametrize("line", ["2e5,-16O", "2e5", "-5,-120", "1e5,-150", "2e5,inf"])
def test_phase_noise_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, "phase_noise.csv", PHASE_NOISE + line + "\n")
    with pytest.raises(InputError):
        read_phase_noise(path)


@pytest.mark.parametrize("text", ["", "time_ms,peak_v,code\n", "time_ms,peak_v\n0,0.1\n", "0,0.1,32\n1,0.2,32\n"])
def test_envelope_header_or_data_missing_fails(tmp_path, text):
    with pytest.raises(InputError):
        read_envelope(write(tmp_path, "envelope.csv", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(InputError, match="envelope.csv"):
        read_envelope(tmp_path / "envelope.csv")
    with pytest.raises(InputError, match="phase_noise.csv"):
        read_phase_noise(tmp_path / "phase_noise.csv")


def run_script(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--out", str(out)],
                          capture_output=True, text=True, timeout=120)


def test_script_writes_small_plots(tmp_path):
    write(tmp_path, "envelope.csv", ENVELOPE)
    write(tmp_path, "phase_noise.csv", PHASE_NOISE)
    result = run_script(tmp_path, tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("model_envelope.png", "model_phase_noise.png"):
        png = tmp_path / name
        height, width = matplotlib.image.imread(png).shape[:2]
        assert width <= 800 and height <= 500
        assert png.stat().st_size < 100_000


def test_script_fails_on_bad_input(tmp_path):
    write(tmp_path, "envelope.csv", ENVELOPE)
    result = run_script(tmp_path, tmp_path)
    assert result.returncode != 0
    assert "phase_noise.csv" in result.stderr
    assert not (tmp_path / "model_envelope.png").exists()
