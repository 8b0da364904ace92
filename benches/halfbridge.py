import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from notrect import halfbridge, measure, spice
from notrect.rectifier import (
    FREQUENCY, MAX_STEP, PERIOD, PRECHARGE_RATIO, STEP, TRIM_LATER_STEPS, TRIM_TEMP, TRIM_VPK, circuit, control)
from notrect.spice import Corner, command

WARMUP = 2
# the latest code the trim can hold at the early end of the range: code 15 less the later steps, less one
# code for a best reading on a flat top
END_CODE = 15 - TRIM_LATER_STEPS - 1
SAMPLE_CODES = (0, END_CODE)
WAVES = ["v(ac1_m)", "v(ac2_m)", "v(vrec_m)", "i(vimeas)", "v(xdut.g1)", "v(xdut.g2)"]
HALVES = {
    "a": ("v(ac1_m)", "v(xdut.g1)", 1.0),
    "b": ("v(ac2_m)", "v(xdut.g2)", -1.0),
}


def run(corner, name, codes, temp, vpk):
    """One transient with a new code on both comparators every cycle."""
    cycles = halfbridge.schedule(codes, WARMUP)
    level = PRECHARGE_RATIO * vpk
    pins = [f"t{half}{bit}" for half in "ab" for bit in range(4)]
    deck = circuit(corner, 0, 0, vpk, temp, level, pins=pins)
    deck += ["", "* trim codes, one a cycle, changed while the terminal is low"]
    for half in "ab":
        for bit in range(4):
            deck.append(f"v{half}{bit} t{half}{bit} 0 pwl({halfbridge.bit_pwl(cycles, bit, level, PERIOD, half)})")
    waves = f"{name}.dat"
    body = [
        "save " + " ".join(WAVES),
        f"tran {STEP} {(len(cycles) + 0.3) * PERIOD:.6e} 0 {MAX_STEP}",
        f"wrdata {waves} " + " ".join(WAVES),
    ]
    spice.run("\n".join(deck + control(body)), corner.folder, name)
    data = measure.read_wrdata(corner.folder / waves, WAVES)

    result = {}
    for half, (terminal, gate, sign) in HALVES.items():
        current = sign * data["i(vimeas)"]
        for cycle, code in enumerate(cycles):
            if cycle < WARMUP:
                continue
            start, end = halfbridge.active_window(cycle, PERIOD, half)
            first, last = halfbridge.lateness(data["time"], data[gate], data["v(vrec_m)"], current, start, end)
            delay = halfbridge.turn_on_delay(data["time"], data[terminal], data["v(vrec_m)"], data[gate], start, end)
            result[half, code] = (first * 1e9, last * 1e9, delay * 1e9)
    start = WARMUP * PERIOD
    vrec = measure.mean(data["time"], data["v(vrec_m)"], start, data["time"][-1])
    return result, halfbridge.lateness_limit(vpk, vrec, FREQUENCY) * 1e9


def main():
    corner = Corner()
    codes = list(range(16)) if not corner.seed else list(SAMPLE_CODES)

    # the trim's own condition, and the corner where the codes are held
    conditions = {"corner": (corner.temp, corner.vpk)}
    if (corner.temp, corner.vpk) != (TRIM_TEMP, TRIM_VPK):
        conditions["trim"] = (TRIM_TEMP, TRIM_VPK)
    results = {label: run(corner, f"halfbridge_{label}", codes, temp, vpk)
               for label, (temp, vpk) in conditions.items()}

    for label, (result, limit) in results.items():
        print(f"{label}: 2% reverse charge at {limit:.3f} ns late")
        for (half, code), (first, last, delay) in sorted(result.items()):
            print(f"{label} code {code:2d} {half}: turn-off {first:8.3f} to {last:8.3f} ns late, "
                  f"turn-on delay {delay:6.3f} ns")
    held, _ = results["corner"]
    for code in codes:
        for half in "ab":
            print(f"late_code{code}_{half}_ns = {held[half, code][1]:.4f}")
            print(f"t_on_code{code}_{half}_ns = {held[half, code][2]:.4f}")

    # code 0 must be late at its first turn-off and the end code's last turn-off no later than the 2%
    # lateness, under both conditions
    early = min(result[half, 0][0] for result, _ in results.values() for half in "ab")
    late = min(limit - result[half, END_CODE][1] for result, limit in results.values() for half in "ab")
    print(f"lateness_2pct_ns = {min(limit for _, limit in results.values()):.4f}")
    print(f"early_margin_ns = {early:.4f}")
    print(f"late_margin_ns = {late:.4f}")
    print(f"t_on_code0_ns = {max(result[half, 0][2] for result, _ in results.values() for half in 'ab'):.4f}")
    held_delays = [value[2] for result, _ in results.values() for (half, code), value in result.items() if code < 15]
    print(f"t_on_held_ns = {max(held_delays):.4f}")


if __name__ == "__main__":
    sys.exit(command(main, "halfbridge"))
