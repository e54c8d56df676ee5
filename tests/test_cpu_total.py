import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / ".ci" / "cpu_total.py"
spec = importlib.util.spec_from_file_location("cpu_total", SCRIPT)
cpu_total = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_total)

# mtimes lie ahead of the files' creation, so that the deck's time is the start
START = time.time() + 1000


def write(folder, name, seconds, text="x\n"):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (START + seconds, START + seconds))
    return path


def deck_run(folder, post=None, **last):
    """A deck bench's run folder: deck at 0 s, then the files written at the given seconds, and a
    post script that starts and ends at the two seconds given."""
    write(folder, "cells.spice", -1)
    write(folder, "run.sp", 0)
    write(folder, "run.log.cmd", 0)
    for name, seconds in last.items():
        write(folder, name.replace("_", "."), seconds)
    if post:
        write(folder, "post.log.cmd", post[0])
        write(folder, "post.log", post[1])


def output(root):
    root.mkdir(parents=True)
    (root / ".signoff").write_text("")
    return root


def total(*folders):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def rows(stdout):
    found = {}
    for line in stdout.splitlines()[1:]:
        words = line.split()
        if len(words) == 4 and words[1].isdigit():
            found[words[0]] = (int(words[1]), float(words[2]), float(words[3]))
    return found


def test_known_total(tmp_path):
    root = output(tmp_path / "nerite")
    # the simulation's last file is the log in one run and the data in the other
    deck_run(root / "spec/ampcode/tt_code_16.0", ampcode_dat=199, run_log=200, post=(200, 230))
    deck_run(root / "spec/ampcode/tt_code_31.0", run_log=90, ampcode_dat=100, post=(100, 101))
    write(root / "spec/model/tt", "cells.spice", 0)
    write(root / "spec/model/tt", "header.spice", 0)
    write(root / "spec/model/tt", "command.log", 45)
    write(root / "spec/model/tt", "blocks/core.log", 60)

    code, stdout, stderr = total(root)
    assert code == 0, stderr
    assert rows(stdout) == {"nerite/ampcode": (2, 331, 230), "nerite/model": (1, 60, 60)}
    assert stdout.splitlines()[-1] == "signoff CPU total: 6.5 CPU-minutes in 3 runs"


def test_faults_and_configurations_add_up(tmp_path):
    nerite = output(tmp_path / "nerite")
    deck_run(nerite / "spec/powerup/tt_clock_0", run_log=120)
    fault = output(nerite / "faults/short_leg/run")
    deck_run(fault / "spec/powerup/ss_cold_clock_0", run_log=30)
    deck_run(fault / "spec/powerup/ff_hot_clock_0", run_log=90)
    block = output(tmp_path / "xo_dac")
    deck_run(block / "spec/dac/tt", run_log=6)

    code, stdout, stderr = total(nerite, block)
    assert code == 0, stderr
    assert rows(stdout) == {"nerite/powerup": (1, 120, 120), "nerite/faults/short_leg/run/powerup": (2, 120, 90),
                            "xo_dac/dac": (1, 6, 6)}
    assert stdout.splitlines()[-1] == "signoff CPU total: 4.1 CPU-minutes in 4 runs"


def test_waits_for_a_core_are_left_out(tmp_path):
    # the deck waits 10 s for a core, ngspice runs 0.5 s, the post script waits 1 s and runs 0.3 s
    def made(name, mtime):
        path = tmp_path / name
        path.write_text("x\n")
        os.utime(path, (mtime, mtime))
        return path

    began = time.time()
    made("run.sp", began - 10)
    made("run.log.cmd", began - 10)
    log = made("run.log", began + 0.5)
    made("powerup.dat", began + 0.5)
    time.sleep(1.0)
    made("post.log.cmd", began + 0.5)
    time.sleep(1.0)
    posted = time.time()
    made("post.log", posted + 0.3)

    seconds, waits = cpu_total.run_seconds(tmp_path)
    if cpu_total.birth_time(log) is None:
        assert waits
        assert seconds == pytest.approx(10.5 + posted + 0.3 - began - 0.5, abs=0.1)
    else:
        assert not waits
        assert seconds == pytest.approx(0.8, abs=0.1)


@pytest.mark.parametrize("damage, message", [
    (lambda point: (point / "run.sp").unlink(), "no deck file"),
    (lambda point: (point / "run.log").unlink(), "no output"),
    (lambda point: os.utime(point / "run.sp", (START + 1000, START + 1000)), "older than"),
    (lambda point: (point / "post.log").unlink(), "post.log or post.log.cmd is missing"),
])
def test_garbled_run_fails(tmp_path, damage, message):
    root = output(tmp_path / "nerite")
    deck_run(root / "spec/ampcode/tt_code_16.0", run_log=200)
    deck_run(root / "spec/ampcode/tt_code_31.0", run_log=100, post=(100, 101))
    damage(root / "spec/ampcode/tt_code_31.0")

    code, stdout, stderr = total(root)
    assert code != 0
    assert message in stderr
    assert "CPU total" not in stdout


def test_empty_run_folder_fails(tmp_path):
    root = output(tmp_path / "nerite")
    deck_run(root / "spec/ampcode/tt_code_16.0", run_log=200)
    (root / "spec/ampcode/ss_cold_code_16.0").mkdir()
    code, stdout, stderr = total(root)
    assert code != 0
    assert "no deck file" in stderr


def test_bench_without_runs_fails(tmp_path):
    root = output(tmp_path / "nerite")
    deck_run(root / "spec/ampcode/tt_code_16.0", run_log=200)
    (root / "spec/powerup").mkdir()
    code, _, stderr = total(root)
    assert code != 0
    assert "no run folder" in stderr


def test_output_without_runs_fails(tmp_path):
    root = output(tmp_path / "nerite")
    code, _, stderr = total(root)
    assert code != 0
    assert "no bench runs" in stderr


def test_missing_output_folder_fails(tmp_path):
    root = output(tmp_path / "nerite")
    deck_run(root / "spec/ampcode/tt_code_16.0", run_log=200)
    code, _, stderr = total(root, tmp_path / "xo_core")
    assert code != 0
    assert "not a signoff output folder" in stderr
