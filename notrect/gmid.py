import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "tt": {"process": "tt", "temp": 27, "vdd": 1.6, "rescap": "typical"},
    "slow_cold": {"process": "ss", "temp": 0, "vdd": 1.3, "rescap": "high"},
    "fast_hot": {"process": "ff", "temp": 70, "vdd": 1.9, "rescap": "low"},
}

# the lengths and widths placed in circuits/notrect_comparator.spice
DEVICES = [
    ("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 0.3, 1.0),
    ("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 2.0, 4.0),
    ("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 4.0, 1.0),
    ("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 0.35, 2.0),
    ("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 1.0, 2.0),
    ("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 8.0, 0.42),
]

DENSITIES = 10.0 ** np.arange(-9.0, -4.0 + 1e-9, 1.0 / 3.0)
VGS_STEP = 0.005


def model_lines(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise RuntimeError(f"no sky130A model folder under {combined}")
    setting = CORNERS[corner]
    process = setting["process"]
    res = {"typical": "nom"}.get(setting["rescap"], setting["rescap"])
    rescap = setting["rescap"]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{res}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        f"corners/{process}.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
    ]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise RuntimeError(f"model file missing: {path}")
        lines.append(f".include {path}")
    lines.append(f".temp {setting['temp']}")
    return lines


def device_deck(corner, index, device, outfile):
    label, model, kind, length, width = device
    vds = CORNERS[corner]["vdd"] / 2
    sign = 1 if kind == "n" else -1
    junction = f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"
    stop = CORNERS[corner]["vdd"]
    lines = [f"gm/id sweep {label} l={length}"]
    lines += model_lines(corner)
    lines += [
        f"vds d 0 {sign * vds}",
        "vgs g 0 0",
        f"xdut d g 0 0 {model} w={width} l={length} {junction}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgs 0 {sign * stop} {sign * VGS_STEP}",
        f"wrdata {outfile} v(g) i(vds)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    if not path.is_file():
        raise RuntimeError(f"ngspice wrote no output file {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise RuntimeError(f"cannot parse {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 20:
        raise RuntimeError(f"unexpected shape {data.shape} in {path}")
    vgs = np.abs(data[:, 0])
    current = np.abs(data[:, -1])
    if not np.all(np.isfinite(current)) or current.max() <= 0:
        raise RuntimeError(f"no drain current in {path}")
    return vgs, current


def characterise(vgs, current, width):
    gm = np.gradient(current, vgs)
    valid = current > 1e-14
    gmid = np.where(valid, gm / np.where(valid, current, 1.0), np.nan)
    density = current / width
    rows = []
    for target in DENSITIES:
        if target < density[valid].min() or target > density.max():
            rows.append((np.nan, np.nan))
            continue
        index = int(np.argmax(density >= target))
        low = max(index - 1, 0)
        share = (np.log(target) - np.log(density[low])) / max(np.log(density[index]) - np.log(density[low]), 1e-12)
        rows.append((
            gmid[low] + share * (gmid[index] - gmid[low]),
            vgs[low] + share * (vgs[index] - vgs[low]),
        ))
    return np.array(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--out", default="build/gmid")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.out) / arguments.corner
    folder.mkdir(parents=True, exist_ok=True)

    tables = []
    for index, device in enumerate(DEVICES):
        label, _, _, length, width = device
        deck = folder / f"sweep{index}.cir"
        result = folder / f"sweep{index}.txt"
        log = folder / f"sweep{index}.log"
        if result.exists():
            result.unlink()
        deck.write_text(device_deck(arguments.corner, index, device, result.name))
        run = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder, capture_output=True, text=True,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck} (exit {run.returncode}), see {log}")
        vgs, current = read_sweep(result)
        tables.append(characterise(vgs, current, width))

    setting = CORNERS[arguments.corner]
    print(f"corner {arguments.corner}: {setting['process']}, {setting['temp']} C, |vds| = {setting['vdd'] / 2:.2f} V, vbs = 0")
    print("gm/ID in 1/V, |vgs| in V, per device and length in um (widths as placed)")
    header = f"{'ID/W A/um':>10}"
    for label, _, _, length, _ in DEVICES:
        header += f" | {label + ' l=' + format(length, 'g'):>22}"
    print(header)
    print(f"{'':>10}" + "".join(f" | {'gm/ID':>10} {'vgs':>11}" for _ in DEVICES))
    for row, density in enumerate(DENSITIES):
        line = f"{density:10.2e}"
        for table in tables:
            gmid, vgs = table[row]
            line += f" | {'-':>10} {'-':>11}" if np.isnan(gmid) else f" | {gmid:10.2f} {vgs:11.3f}"
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"gmid: {error}", file=sys.stderr)
        sys.exit(1)
