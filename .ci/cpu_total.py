#!/usr/bin/env python3
"""CPU time of the sign-off's simulations, from the files that each run left in its folder."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

# deck, then log: a deck bench's, then a command bench's
RUN_FILES = [("run.sp", "run.log"), ("header.spice", "command.log")]


class Unreadable(Exception):
    pass


def birth_time(path):
    """Creation time of a file, or None where the file system keeps none."""
    done = subprocess.run(["stat", "--format=%.9W", "--", str(path)], capture_output=True, text=True)
    if done.returncode:
        raise Unreadable(f"{path}: {done.stderr.strip()}")
    seconds = float(done.stdout)
    return seconds if seconds > 0 else None


def last_write(folder, leave_out=()):
    return max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and path.name not in leave_out)


def started(written, log):
    """signoff writes a deck or command line before its run waits for a free core, and opens the log
    once it has one, so the log's creation time is the start; without it the wait is counted too."""
    born = birth_time(log)
    return max(written.stat().st_mtime, born or 0), born is None


def run_seconds(folder):
    """Seconds that the run in folder and its post script took, and whether a wait for a core is counted."""
    for deck_name, log_name in RUN_FILES:
        deck, log = folder / deck_name, folder / log_name
        if deck.is_file():
            break
    else:
        raise Unreadable(f"{folder}: no deck file (run.sp or header.spice)")
    if not log.is_file():
        raise Unreadable(f"{folder}: no output ({log_name} is missing)")
    if log.stat().st_mtime < deck.stat().st_mtime:
        raise Unreadable(f"{folder}: {log_name} is older than {deck_name}")

    # the post script queues for a core of its own after the simulation, so it is timed apart
    post, post_line = folder / "post.log", folder / "post.log.cmd"
    start, waits = started(deck, log)
    seconds = last_write(folder, {post.name, post_line.name}) - start
    if post.is_file() != post_line.is_file():
        raise Unreadable(f"{folder}: post.log or post.log.cmd is missing")
    if post.is_file():
        post_start, post_waits = started(post_line, post)
        seconds += post.stat().st_mtime - post_start
        waits = waits or post_waits
    if seconds < 0:
        raise Unreadable(f"{folder}: its last file is older than the start of its run")
    return seconds, waits


def output_folders(root):
    """Every signoff output folder under root: the run's own, and the nested runs of its faults."""
    if not (root / ".signoff").is_file():
        raise Unreadable(f"{root}: not a signoff output folder (no .signoff)")
    found = []
    for folder, _, files in os.walk(root):
        if ".signoff" in files:
            found.append(Path(folder))
    return sorted(found)


def bench_runs(root):
    """{label: [seconds of each run]} for the benches under root, and the count of runs whose wait is counted."""
    benches, waited = {}, 0
    for output in output_folders(root):
        spec = output / "spec"
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            label = str((output / bench.name).relative_to(root.parent))
            for point in sorted(path for path in bench.iterdir() if path.is_dir()):
                seconds, waits = run_seconds(point)
                benches.setdefault(label, []).append(seconds)
                waited += waits
            if label not in benches:
                raise Unreadable(f"{bench}: no run folder")
    if not benches:
        raise Unreadable(f"{root}: no bench runs")
    return benches, waited


def main():
    parser = argparse.ArgumentParser(description="Sum the CPU time of the sign-off's simulator runs.")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff output folders, e.g. build/signoff/nerite")
    args = parser.parse_args()

    benches, waited = {}, 0
    try:
        for root in args.folders:
            found, waits = bench_runs(root)
            for label, runs in found.items():
                benches.setdefault(label, []).extend(runs)
            waited += waits
    except (Unreadable, OSError, ValueError) as error:
        print(f"cpu_total: {error}", file=sys.stderr)
        return 1

    width = max(len(label) for label in benches)
    print(f"{'bench':<{width}}  runs  CPU-s  longest-s")
    for label, runs in sorted(benches.items(), key=lambda item: -sum(item[1])):
        print(f"{label:<{width}}  {len(runs):4d}  {sum(runs):5.0f}  {max(runs):9.0f}")
    if waited:
        print(f"note: the file system keeps no creation times, so {waited} runs count their wait for a core")
    total = sum(sum(runs) for runs in benches.values())
    count = sum(len(runs) for runs in benches.values())
    print(f"signoff CPU total: {total / 60:.1f} CPU-minutes in {count} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
