"""Logic command bench on synthetic model tables."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TREE = ["rtl", "benches/logic", "benches/logic_bench.py", "tests/logic", "model/search.py"]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load(ROOT / "benches" / "logic_bench.py", "logic_bench")
search = load(ROOT / "model" / "search.py", "search")

# Synthetic tables: 12 mV a code from 0.12 V, and the same with a dip at code 24
TRIP = 0.315
LINEAR = [0.12 + 0.012 * code for code in range(32)]
DIPPED = LINEAR[:24] + [0.30] + LINEAR[25:]


def table_text(tmp_path, amplitudes, trip=TRIP):
    path = tmp_path / "source_table.txt"
    search.write_table(path, amplitudes, trip, "synthetic table")
    return path.read_text()


# The stand-in model checks how it was called, then writes what the test gives it.
STUB = """import sys
from pathlib import Path
if sys.argv[1:2] != ["--table"] or len(sys.argv) != 3 or not Path("rtl/xo_search.sv").is_file():
    sys.exit(3)
"""


def make_tree(tmp_path, model):
    root = tmp_path / "tree"
    for part in TREE:
        source = ROOT / part
        target = root / part
        target.parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            shutil.copy(source, target)
    (root / "model" / "nerite_model.py").write_text(STUB + model)
    return root


def writes(text):
    return f"Path(sys.argv[2]).write_text({text!r})\n"


def run_driver(root, work, timeout=900):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, "benches/logic_bench.py"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=timeout)


def figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.MULTILINE)
    assert len(values) == 1, text
    return int(values[0])


# Whole driver

@pytest.mark.parametrize("amplitudes", [LINEAR, DIPPED], ids=["linear", "dipped"])
def test_synthetic_table_passes(tmp_path, amplitudes):
    root = make_tree(tmp_path, writes(table_text(tmp_path, amplitudes)))
    result = run_driver(root, tmp_path / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0, result.stderr
    assert figure(result.stdout, "x_outputs") == 0, result.stderr
    cases = (tmp_path / "work" / "logic_cases.txt").read_text()
    log = (tmp_path / "work" / "tb_model.log").read_text()
    assert figure(log, "cases") == len([line for line in cases.splitlines()
                                        if line and not line.startswith("#")])


def test_unknown_output_after_reset_is_caught(tmp_path):
    root = make_tree(tmp_path, writes(table_text(tmp_path, LINEAR)))
    rtl = root / "rtl" / "xo_search.sv"
    text = rtl.read_text()
    assert text.count("      amp_low   <= 1'b0;\n") == 1
    rtl.write_text(text.replace("      amp_low   <= 1'b0;\n", ""))
    result = run_driver(root, tmp_path / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "x_outputs") > 0


# Tables the driver must refuse

def damaged(text, damage):
    lines = text.splitlines(keepends=True)
    if damage == "garbled":
        return text.replace("code 5 0.180000", "code 5 0.18x")
    if damage == "missing_code":
        return "".join(line for line in lines if not line.startswith("code 7 "))
    if damage == "duplicate_code":
        return text.replace("code 7 ", "code 6 ")
    if damage == "no_trip":
        return "".join(line for line in lines if not line.startswith("trip_v"))
    if damage == "extra_word":
        return text.replace("code 9 0.228000", "code 9 0.228000 V")
    if damage == "nan":
        return text.replace("code 9 0.228000", "code 9 nan")
    return ""


@pytest.mark.parametrize("damage", ["garbled", "missing_code", "duplicate_code", "no_trip",
                                    "extra_word", "nan", "empty"])
def test_damaged_table_stops_the_bench(tmp_path, damage):
    good = table_text(tmp_path, LINEAR)
    text = damaged(good, damage)
    assert text != good
    root = make_tree(tmp_path, writes(text))
    result = run_driver(root, tmp_path / "work")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


@pytest.mark.parametrize("model", ["", "sys.exit(1)\n"], ids=["no_table", "model_fails"])
def test_missing_table_stops_the_bench(tmp_path, model):
    root = make_tree(tmp_path, model)
    result = run_driver(root, tmp_path / "work")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_missing_model_stops_the_bench(tmp_path):
    root = make_tree(tmp_path, "")
    (root / "model" / "nerite_model.py").unlink()
    result = run_driver(root, tmp_path / "work")
    assert result.returncode != 0


def test_no_signoff_dir_stops_the_bench(tmp_path):
    root = make_tree(tmp_path, writes(table_text(tmp_path, LINEAR)))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "benches/logic_bench.py"], cwd=root,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# Benches the driver must refuse; tb_reset runs first, so these stop early

@pytest.mark.parametrize("path, old, new", [
    ("benches/logic/tb_model.sv", "endmodule", "endmodul"),
    ("tests/logic/tb_reset.sv", "$finish;", '$fatal(1, "planted crash");'),
    ("tests/logic/tb_reset.sv", "$finish;", "$stop;"),
    ("tests/logic/tb_reset.sv", '$display("x_outputs = %0d", x_outputs);', ""),
    ("tests/logic/tb_reset.sv", '$display("failures = %0d", failures);',
     '$display("failures = %0d", failures);\n    $display("failures = 0");'),
], ids=["syntax", "fatal", "stop", "no_x_outputs", "two_failures"])
def test_broken_bench_stops_the_driver(tmp_path, path, old, new):
    root = make_tree(tmp_path, writes(table_text(tmp_path, LINEAR)))
    source = root / path
    text = source.read_text()
    assert old in text
    source.write_text(text.replace(old, new))
    result = run_driver(root, tmp_path / "work", timeout=120)
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_hanging_bench_times_out(tmp_path):
    design = tmp_path / "hang.sv"
    design.write_text("module hang;\n  logic clk = 0;\n  always #1 clk = ~clk;\nendmodule\n")
    image = tmp_path / "hang.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(design)], check=True)
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.simulate(tmp_path, image, [], 2)


# Known table and threshold

@pytest.mark.parametrize("amplitudes, code", [(LINEAR, 17), (DIPPED, 25)],
                         ids=["linear", "dipped"])
def test_known_table_gives_its_code(tmp_path, amplitudes, code):
    assert search.expected_lock(amplitudes, TRIP) == (code, False)

    table = tmp_path / "table.txt"
    search.write_table(table, amplitudes, TRIP, "synthetic table")
    image = bench.compile_bench(ROOT, tmp_path, "tb_model", bench.MODEL_BENCH)
    right = bench.make_case(search, "trip", amplitudes, TRIP)
    assert right.split()[9:11] == [str(code), "0"]

    # The same case with the lock one code off must fail
    fields = right.split()
    fields[9] = str(code - 1)
    for name, line, clean in [("right", right, True), ("wrong", " ".join(fields), False)]:
        cases = tmp_path / f"{name}.txt"
        cases.write_text(line + "\n")
        log = bench.simulate(tmp_path, image, [f"+table={table}", f"+cases={cases}"], 60)
        assert figure(log, "cases") == 1
        assert (figure(log, "failures") == 0) == clean, log


def test_cases_cover_the_table():
    cases = [line.split() for line in bench.make_cases(search, LINEAR, TRIP)]
    thresholds = {float(fields[2]) for fields in cases}
    assert min(thresholds) < min(LINEAR) and max(thresholds) > max(LINEAR)
    for low, high in zip(LINEAR, LINEAR[1:]):
        assert any(low < level < high for level in thresholds)
    assert set(LINEAR) <= thresholds

    wait_sels = [int(fields[4]) for fields in cases]
    assert {0, 1, 11, 15} <= set(wait_sels)
    assert wait_sels.count(15) == 1
    assert any(int(fields[7]) >= 2 for fields in cases)
    assert any(int(fields[5]) >= 0 for fields in cases)

    dead = [fields for fields in cases if fields[1] == "dead"]
    assert dead and all(fields[9:11] == ["31", "1"] for fields in dead)
    assert any(fields[1] == "live" and fields[9:11] == ["31", "1"] for fields in cases)
