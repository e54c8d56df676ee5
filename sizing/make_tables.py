#!/usr/bin/env python3
"""Build the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

if not os.environ.get("PDK_ROOT"):
    sys.exit("make_tables: PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
PDK_ROOT = Path(os.environ["PDK_ROOT"])
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -40.0),
    "ff_hot": ("mos_ff", 85.0),
}
DEVICES = ("nmos", "pmos")

WIDTH = 5e-6
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)
VSB = (0.0, 0.2, 0.4)
VGS_STOP, VGS_STEP = 1.35, 0.01
VDS_START, VDS_STOP, VDS_STEP = 0.05, 1.35, 0.05
# extra points near VDS = 0 for stacked devices in triode
VDS_LOW_START, VDS_LOW_STOP, VDS_LOW_STEP = 0.01, 0.04, 0.01
OP_PARAMS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "vth", "sid", "sfl")

NOISE_GM_ID = (8.0, 12.0, 16.0, 20.0)
NOISE_L = (0.5e-6, 1e-6, 2e-6)
NOISE_VDS = 0.6

BOLTZMANN = 1.380649e-23
RUN_TIMEOUT_S = 300


def deck(device, corner, data_file):
    """One deck per device and corner, every length side by side on shared sources."""
    model_section, temp = CORNERS[corner]
    lines = [
        f"* gm/ID sweep sg13_lv_{device} {corner}",
        f".lib {MODELS}/cornerMOSlv.lib {model_section}",
        f".temp {temp}",
        ".option num_threads=1",
    ]

    # PMOS sources are reversed so that every sweep value is positive
    if device == "nmos":
        lines += ["vgs g s 0", "vds d s 0", "vsb s b 0"]
    else:
        lines += ["vgs s g 0", "vds s d 0", "vsb b s 0"]
    lines.append("vsrc s 0 0")

    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g s b sg13_lv_{device} w={WIDTH * 1e6:g}u l={length:g}u ng=1")

    saves = [
        f"@n.xm{index}.nsg13_lv_{device}[{param}]"
        for index in range(len(LENGTHS_UM))
        for param in OP_PARAMS
    ]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]
    lines += [f"save v(d) {name}" if i == 0 else f"save {name}" for i, name in enumerate(saves)]
    for vsb in VSB:
        lines += [
            f"alter vsb dc={vsb:g}",
            f"dc vgs 0 {VGS_STOP:g} {VGS_STEP:g} vds {VDS_START:g} {VDS_STOP:g} {VDS_STEP:g}",
            f"dc vgs 0 {VGS_STOP:g} {VGS_STEP:g} vds {VDS_LOW_START:g} {VDS_LOW_STOP:g} {VDS_LOW_STEP:g}",
        ]
    # one wrdata per plot, appended into the same file
    lines.append("set appendwrite")
    for plot_index in range(2 * len(VSB)):
        lines.append(f"setplot dc{plot_index + 1}")
        lines.append(f"wrdata {data_file} v(d) " + " ".join(saves))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_sweep(device, corner, work_dir):
    """Run one deck and return its wrdata blocks as lists of float rows."""
    case_dir = work_dir / f"{device}_{corner}"
    if case_dir.exists():
        shutil.rmtree(case_dir)
    case_dir.mkdir(parents=True)
    shutil.copy(SPICEINIT, case_dir / ".spiceinit")
    data_file = case_dir / "sweep.dat"
    (case_dir / "sweep.sp").write_text(deck(device, corner, data_file.name))

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    log = case_dir / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.sp"], cwd=case_dir, env=env,
            stdout=handle, stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT_S,
        )
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {case_dir}/sweep.sp (exit {result.returncode}), see {log}")
    if not data_file.exists():
        raise RuntimeError(f"ngspice wrote no data for {case_dir}/sweep.sp, see {log}")
    return parse_wrdata(data_file)


def parse_wrdata(path):
    """Split an appended wrdata file into blocks, each a header and its rows."""
    blocks = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            blocks.append((fields, []))
            continue
        if not blocks or len(values) != len(blocks[-1][0]):
            raise ValueError(f"{path}:{number}: data row does not match its header")
        blocks[-1][1].append(values)
    return blocks


def rows_from_blocks(device, corner, blocks):
    """Turn the raw sweep into table rows sorted by l, vsb, vds, vgs."""
    if len(blocks) != 2 * len(VSB):
        raise ValueError(f"{device} {corner}: expected {2 * len(VSB)} sweep blocks, got {len(blocks)}")
    kelvin = CORNERS[corner][1] + 273.15
    rows = []
    for number, (header, data) in enumerate(blocks):
        vsb = VSB[number // 2]
        column = {name: i for i, name in enumerate(header)}
        for index, length_um in enumerate(LENGTHS_UM):
            prefix = f"@n.xm{index}.nsg13_lv_{device}"
            get = {param: column[f"{prefix}[{param}]"] for param in OP_PARAMS}
            for values in data:
                vgs = values[0]
                vds = abs(values[column["v(d)"]])
                ids = abs(values[get["ids"]])
                gm = values[get["gm"]]
                gds = values[get["gds"]]
                cgg = values[get["cgg"]] + values[get["cgsol"]] + values[get["cgdol"]]
                sid = values[get["sid"]]
                sfl = values[get["sfl"]]
                rows.append({
                    "l": length_um * 1e-6,
                    "vsb": vsb,
                    "vds": round(vds, 6),
                    "vgs": round(vgs, 6),
                    "id": ids,
                    "gm": gm,
                    "gds": gds,
                    "cgg": cgg,
                    "gm_id": gm / ids,
                    "id_w": ids / WIDTH,
                    "gm_gds": gm / gds,
                    "ft": gm / (2 * math.pi * cgg),
                    "vdsat": values[get["vdss"]],
                    "vth": values[get["vth"]],
                    "gamma": sid / (4 * BOLTZMANN * kelvin * gm),
                    "fknee": sfl / sid,
                })
    rows.sort(key=lambda row: (row["l"], row["vsb"], row["vds"], row["vgs"]))
    return rows


def write_table(path, device, corner, rows):
    columns = gmid.COLUMNS
    with open(path, "w") as handle:
        handle.write(f"# sg13_lv_{device} {corner} w={WIDTH:g} rows={len(rows)}\n")
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[name]:.7g}" for name in columns) + "\n")


def write_noise_table(path, out_dir):
    """Gamma and flicker corner at a few bias points, read back through the sizing API."""
    with open(path, "w") as handle:
        handle.write("device,corner,l,gm_id,vds,vgs,id_w,gamma,fknee\n")
        for device in DEVICES:
            for corner in CORNERS:
                table = gmid.Table.load(device, corner, directory=out_dir)
                for length in NOISE_L:
                    for target in NOISE_GM_ID:
                        point = table.lookup(gm_id=target, l=length, vds=NOISE_VDS, vsb=0.0)
                        handle.write(
                            f"{device},{corner},{length:g},{target:g},{NOISE_VDS:g},"
                            f"{point['vgs']:.4f},{point['id_w']:.5g},"
                            f"{point['gamma']:.4f},{point['fknee']:.4g}\n"
                        )


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args()

    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found")
    if not SPICEINIT.exists():
        sys.exit(f"kit not found: {SPICEINIT}")
    args.out.mkdir(parents=True, exist_ok=True)
    work_dir = args.out / "work"

    cases = [(device, corner) for device in DEVICES for corner in CORNERS]

    def build(case):
        device, corner = case
        rows = rows_from_blocks(device, corner, run_sweep(device, corner, work_dir))
        target = args.out / f"sg13_lv_{device}_{corner}.csv"
        write_table(target, device, corner, rows)
        gmid.Table.from_csv(target)
        return target

    # ngspice runs are separate processes, so threads are enough to keep two busy
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        for target in pool.map(build, cases):
            print(f"wrote {target}")

    noise = args.out / "noise.csv"
    write_noise_table(noise, args.out)
    print(f"wrote {noise}")


if __name__ == "__main__":
    main()
