import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from notrect import measure
from notrect.rectifier import PERIOD, WAVES

CORNERS = ("slow_cold", "tt", "fast_hot")


def thresholds(run, corner):
    log = run / "spec" / "comparator" / corner / "run.log"
    text = log.read_text()
    found = dict(re.findall(r"^threshold_code(\d+)_mv\s*=\s*(\S+)", text, re.MULTILINE))
    if len(found) != 16:
        raise measure.MeasureError(f"{log}: {len(found)} of 16 thresholds")
    return [float(found[str(code)]) for code in range(16)]


def plot_thresholds(run, target, source):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        axes.plot(range(16), thresholds(run, corner), marker="o", markersize=3, label=corner)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("turn-off threshold (mV)")
    axes.set_title(f"comparator threshold, {source}", fontsize=10)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


def plot_waves(run, target, source):
    folder = run / "spec" / "rectifier" / "tt"
    settled = sorted(folder.glob("*_settle_*.dat"))
    if not settled:
        raise measure.MeasureError(f"{folder}: no settled run")

    # the last settled run is the one at the held codes
    data = measure.read_wrdata(settled[-1], WAVES)
    time = data["time"]
    shown = time > time[-1] - 3 * PERIOD
    t_ns = (time[shown] - time[shown][0]) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for name, label in (("v(ac1)", "ac1"), ("v(ac2)", "ac2"), ("v(vrec)", "vrec"), ("v(xdut.g1)", "g1")):
        top.plot(t_ns, data[name][shown], linewidth=0.9, label=label)
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=4, loc="lower right")
    top.set_title(f"rectifier at tt, held codes, {source}", fontsize=10)
    bottom.plot(t_ns, np.asarray(data["i(vimeas)"][shown]) * 1e3, linewidth=0.9)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("source current (mA)")
    bottom.set_xlabel("ns")
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a signoff run folder, such as build/signoff/notrect")
    parser.add_argument("out", type=Path)
    parser.add_argument("--source", default="extracted", help="netlist and run named in the titles")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_thresholds(arguments.run, arguments.out / "thresholds.png", arguments.source)
    plot_waves(arguments.run, arguments.out / "rectifier_tt.png", arguments.source)


if __name__ == "__main__":
    main()
