import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from notrect import measure
from notrect.measure import MeasureError
from notrect.rectifier import HAZARD_CURRENT, STARTUP_LIMIT, Bench, first_active_turn_on, gate_low
from notrect.spice import Corner, SimulationError, command

# short run: mid-range codes, stopped once VREC is this far past the hazard
HAZARD_CODE = 8
HAZARD_SPAN = 0.3
HAZARD_LIMIT = 60e-6


def report_gate_low(data, hazard):
    """Print the gate-low figures and return the reason to fail, if a long stretch reaches the hazard."""
    longest, worst = gate_low(data)
    print(f"gate_low_longest_ns = {longest.length * 1e9:.1f}")
    print(f"gate_low_vrec_v = {longest.vrec:.4f}")
    if worst is None:
        return None
    print(f"gate_low_worst_ns = {worst.length * 1e9:.1f}")
    print(f"gate_low_worst_vrec_v = {worst.vrec:.4f}")
    if worst.vrec <= hazard:
        return None
    return (
        f"reverse conduction: {worst.gate} below VREC/2 for {worst.length * 1e9:.0f} ns from "
        f"{worst.start * 1e6:.2f} us, at a VREC up to {worst.vrec:.3f} V, where the switch with its gate low "
        f"passes over {HAZARD_CURRENT * 1e6:g} uA (from {hazard:.3f} V)"
    )


def full(bench):
    result = bench.trim()
    print(f"code_a = {result.code_a}")
    print(f"code_b = {result.code_b}")

    # the target is the settled VREC of a precharged run at the same corner and codes
    settled = bench.settled(result.code_a, result.code_b)
    print(f"vrec_settled_v = {settled.vrec_v:.5f}")

    hazard = bench.hazard_vrec()
    print(f"hazard_vrec_v = {hazard:.4f}")

    data = bench.startup(result.code_a, result.code_b, 0.9 * settled.vrec_v)
    reverse = report_gate_low(data, hazard)
    time = data["time"]
    vrec = data["v(vrec)"]
    try:
        t90 = measure.t90(time, vrec, settled.vrec_v)
    except MeasureError:
        raise SimulationError(
            f"VREC reached {vrec.max():.3f} V of {0.9 * settled.vrec_v:.3f} V "
            f"within {STARTUP_LIMIT * 1e6:.0f} us"
        ) from None
    t_active = first_active_turn_on(data)
    if t_active >= t90:
        raise SimulationError(
            f"no comparator-driven turn-on before t90 ({t_active * 1e6:.2f} us after {t90 * 1e6:.2f} us)"
        )
    # VREC reached passively, where the comparators take over
    plateau = float(np.interp(t_active, time, vrec))
    print(f"first_active_turn_on_us = {t_active * 1e6:.3f}")
    print(f"passive_plateau_v = {plateau:.4f}")
    print(f"t90_us = {t90 * 1e6:.3f}")
    if reverse:
        raise SimulationError(reverse)


def short(bench):
    hazard = bench.hazard_vrec()
    print(f"hazard_vrec_v = {hazard:.4f}")

    v_stop = hazard + HAZARD_SPAN
    data = bench.startup(HAZARD_CODE, HAZARD_CODE, v_stop, HAZARD_LIMIT)
    reverse = report_gate_low(data, hazard)
    print(f"vrec_end_v = {data['v(vrec)'][-1]:.4f}")
    if reverse:
        raise SimulationError(reverse)
    if data["v(vrec)"].max() <= v_stop:
        raise SimulationError(f"VREC stayed below {v_stop:.3f} V for {HAZARD_LIMIT * 1e6:.0f} us")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument(
        "--short", action="store_true",
        help="fixed codes, no settled run, start-up only until VREC is past the hazard",
    )
    args = parser.parse_args()

    # line-buffered, so that the reason of a failure is the last line of the log
    sys.stdout.reconfigure(line_buffering=True)
    bench = Bench(Corner())
    if args.short:
        short(bench)
    else:
        full(bench)


if __name__ == "__main__":
    sys.exit(command(main, "startup"))
