"""Search logic benches, synthesis check and co-simulation smoke run."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "xo_search.sv"
BENCH_DIR = ROOT / "tests" / "logic"
BENCHES = ["tb_search", "tb_reset", "tb_gray", "tb_wait_sel"]


def figure(text, name):
    """Value of the single `name = N` line in a bench log."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(values)}")
    return int(values[0])


def run(command, timeout=900, **kwargs):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout, **kwargs)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    build = tmp_path_factory.mktemp("logic")
    images = {}
    for bench in BENCHES:
        image = build / f"{bench}.vvp"
        result = run(["iverilog", "-g2012", "-Wall", "-I", str(BENCH_DIR), "-s", bench, "-o", str(image),
                      str(RTL), str(BENCH_DIR / f"{bench}.sv")])
        assert result.returncode == 0, result.stdout + result.stderr
        images[bench] = image
    return images


def simulate(image, *plusargs):
    result = run(["vvp", "-n", str(image), *plusargs])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "$finish called" in result.stdout, result.stdout
    return result.stdout


# Figure parser

def test_figure_reads_its_own_line():
    text = "x_outputs = 7\nruns = 99\nfailures = 3\n"
    assert figure(text, "failures") == 3
    assert figure(text, "x_outputs") == 7


@pytest.mark.parametrize("text", [
    "",
    "runs = 99\n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 0\nfailures = 0\n",
    "FAIL cycle 3 failures = 0 later\n",
])
def test_figure_rejects_missing_or_garbled_lines(text):
    with pytest.raises(ValueError):
        figure(text, "failures")


# Benches

@pytest.mark.parametrize("bench", BENCHES)
def test_bench_passes(compiled, bench):
    log = simulate(compiled[bench])
    assert figure(log, "failures") == 0, log
    if bench == "tb_reset":
        assert figure(log, "x_outputs") == 0, log


def test_search_covers_every_threshold(compiled):
    assert figure(simulate(compiled["tb_search"]), "runs") == 99


@pytest.mark.parametrize("bench, plusarg, name", [
    ("tb_search", "+expect_shift=1", "failures"),
    ("tb_search", "+expect_shift=-1", "failures"),
    ("tb_reset", "+skip_reset", "x_outputs"),
    ("tb_gray", "+expect_bits=2", "failures"),
    ("tb_wait_sel", "+expect_scale=2", "failures"),
])
def test_planted_error_is_detected(compiled, bench, plusarg, name):
    assert figure(simulate(compiled[bench], plusarg), name) > 0


# Make targets

def make(*arguments, timeout=900):
    return run(["make", "--no-print-directory", "-f", "mk/logic.mk", *arguments],
               timeout=timeout)


def test_make_logic_reports_zero(tmp_path):
    result = make("logic", f"LOGIC_BUILD={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "x_outputs") == 0


def test_make_logic_counts_failures(tmp_path):
    benches = tmp_path / "benches"
    shutil.copytree(BENCH_DIR, benches)
    source = benches / "tb_wait_sel.sv"
    text = source.read_text()
    assert "int expect_scale = 1;" in text
    source.write_text(text.replace("int expect_scale = 1;", "int expect_scale = 2;"))
    result = make("logic", f"LOGIC_TB_DIR={benches}", f"LOGIC_BUILD={tmp_path / 'build'}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") > 0


@pytest.mark.parametrize("damage", ["syntax", "no_figure", "fatal"])
def test_make_logic_fails_on_a_broken_bench(tmp_path, damage):
    benches = tmp_path / "benches"
    shutil.copytree(BENCH_DIR, benches)
    source = benches / "tb_gray.sv"
    text = source.read_text()
    if damage == "syntax":
        text = text.replace("endmodule", "endmodul")
    elif damage == "no_figure":
        text = text.replace('$display("failures = %0d", failures);', "")
    else:
        text = text.replace("$finish;", '$fatal(1, "planted crash");')
    assert text != source.read_text()
    source.write_text(text)
    result = make("logic", f"LOGIC_TB_DIR={benches}", f"LOGIC_BUILD={tmp_path / 'build'}")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_make_logic_fails_without_benches(tmp_path):
    result = make("logic", f"LOGIC_TB_DIR={tmp_path / 'missing'}",
                  f"LOGIC_BUILD={tmp_path / 'build'}")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_synthesis_has_no_latch(tmp_path):
    result = make("logic-synth", f"LOGIC_BUILD={tmp_path}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "$_DFF" in (tmp_path / "synth.log").read_text()


def test_synthesis_check_catches_a_latch(tmp_path):
    design = tmp_path / "latch.sv"
    design.write_text("module xo_search (input logic clk, input logic d, output logic q);\n"
                      "  always_latch if (clk) q = d;\n"
                      "endmodule\n")
    result = make("logic-synth", f"LOGIC_RTL={design}", f"LOGIC_BUILD={tmp_path}")
    assert result.returncode != 0


# Co-simulation

def test_cosim_smoke_locks_at_12():
    result = make("cosim-smoke", timeout=1800)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "locked") == 1
    assert figure(result.stdout, "code") == 12
    cycles = re.findall(r"^wait_cycles = ([0-9.eE+-]+)$", result.stdout, re.MULTILINE)
    assert len(cycles) == 1, result.stdout
    assert float(cycles[0]) == pytest.approx(32, abs=0.05)
