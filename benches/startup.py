import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from notrect import measure
from notrect.measure import MeasureError
from notrect.rectifier import Bench, STARTUP_LIMIT, first_active_turn_on
from notrect.spice import Corner, SimulationError, command


def main():
    corner = Corner()
    bench = Bench(corner)

    result = bench.trim()
    print(f"code_a = {result.code_a}")
    print(f"code_b = {result.code_b}")

    # the target is the settled VREC of a precharged run at the same corner and codes
    settled = bench.settled(result.code_a, result.code_b)
    print(f"vrec_settled_v = {settled.vrec_v:.5f}")

    data = bench.startup(result.code_a, result.code_b, settled.vrec_v)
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


if __name__ == "__main__":
    sys.exit(command(main, "startup"))
