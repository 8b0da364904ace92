import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from notrect import halfbridge, measure, spice
from notrect.rectifier import (
    FREQUENCY, MAX_STEP, PERIOD, STEP, TRIM_LATER_STEPS, TRIM_TEMP, TRIM_VPK, circuit, control)
from notrect.spice import Corner, command

WARMUP = 2
# the operating VREC, held by the precharge over the short run
OPERATING_RATIO = 0.39
# the latest code the trim can hold at the early end of the range: code 15 less the later steps, less one
# code for a best reading on a flat top
END_CODE = 15 - TRIM_LATER_STEPS - 1
SAMPLE_CODES = (0, END_CODE)
WAVES = ["v(ac1_m)", "v(ac2_m)", "v(vrec_m)", "i(vimeas)", "v(xdut.g1)", "v(xdut.g2)"]
HALVES = {
    "a": ("v(ac1_m)", "v(xdut.g1)", 1.0),
    "b": ("v(ac2_m)", "v(xdut.g2)", -1.0),
}

# start of conduction, in which the gate must stay below VREC less the switch's threshold
GATE_WINDOW = 10e-9
# the switch counts as open below 10 uA at 50 mV, about three times the source resistance
OPEN_CURRENT = 10e-6
OPEN_DROP = 0.05
GATE_SWEEP_STEP = 0.002


def run(corner, name, codes, temp, vpk, threshold):
    """One transient with a new code on both comparators every cycle."""
    cycles = halfbridge.schedule(codes, WARMUP)
    level = OPERATING_RATIO * vpk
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
            margin = halfbridge.gate_margin(
                data["time"], data[gate], data["v(vrec_m)"], threshold, start, end, GATE_WINDOW)
            result[half, code] = (first * 1e9, last * 1e9, delay * 1e9, margin)
    start = WARMUP * PERIOD
    vrec = measure.mean(data["time"], data["v(vrec_m)"], start, data["time"][-1])
    return result, halfbridge.lateness_limit(vpk, vrec, FREQUENCY) * 1e9


def threshold(corner, name, temp, vpk):
    """DC run of the bridge at the operating VREC: gate drive at which MP1 passes OPEN_CURRENT."""
    vrec = OPERATING_RATIO * vpk
    waves = f"{name}.dat"
    deck = [
        f"notrect switch threshold, {corner.label}",
        f".include {corner.header}",
        f".temp {temp:g}",
        f".include {corner.netlist}",
        "",
        "* ac1 just above vrec as at the start of conduction, mp2 off",
        f"vvrec vrec 0 {vrec:.6g}",
        f"vac1 ac1 0 {vrec + OPEN_DROP:.6g}",
        "vac2 ac2 0 0",
        "vg1 g1 0 0",
        "xbridge ac1 ac2 vrec 0 g1 vrec nw1 nw2 notrect_bridge",
        "xbias1 ac1 vrec nw1 0 notrect_bodybias",
        "xbias2 ac2 vrec nw2 0 notrect_bodybias",
    ]
    body = [
        "save i(vvrec)",
        f"dc vg1 0 {vrec:.6g} {GATE_SWEEP_STEP:g}",
        f"wrdata {waves} i(vvrec)",
    ]
    spice.run("\n".join(deck + control(body)), corner.folder, name)
    data = measure.read_wrdata(corner.folder / waves, ["i(vvrec)"], scale="v-sweep")

    # the switch's current flows into vrec, so into the positive pin of vvrec
    return halfbridge.switch_threshold(data["v-sweep"], data["i(vvrec)"], vrec, OPEN_CURRENT)


def main():
    corner = Corner()
    codes = list(range(16)) if not corner.seed else list(SAMPLE_CODES)

    # the trim's own condition, and the corner where the codes are held
    conditions = {"corner": (corner.temp, corner.vpk)}
    if (corner.temp, corner.vpk) != (TRIM_TEMP, TRIM_VPK):
        conditions["trim"] = (TRIM_TEMP, TRIM_VPK)
    thresholds = {label: threshold(corner, f"threshold_{label}", temp, vpk)
                  for label, (temp, vpk) in conditions.items()}
    results = {label: run(corner, f"halfbridge_{label}", codes, temp, vpk, thresholds[label])
               for label, (temp, vpk) in conditions.items()}

    for label, (result, limit) in results.items():
        print(f"{label}: 2% reverse charge at {limit:.3f} ns late, switch threshold {thresholds[label]:.4f} V")
        for (half, code), (first, last, delay, margin) in sorted(result.items()):
            print(f"{label} code {code:2d} {half}: turn-off {first:8.3f} to {last:8.3f} ns late, "
                  f"turn-on delay {delay:6.3f} ns, gate margin {margin:7.4f} V")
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

    # gate at the start of conduction against the switch's threshold
    for label, value in thresholds.items():
        print(f"switch_vth_{label}_v = {value:.4f}")
    print(f"gate_margin_v = {min(value[3] for result, _ in results.values() for value in result.values()):.4f}")

    # move of the last turn-off from the trim condition to the corner
    if "trim" in results:
        last = {label: {key: value[1] for key, value in result.items()} for label, (result, _) in results.items()}
        moved = halfbridge.moves(last["trim"], last["corner"], SAMPLE_CODES)
        for (half, code), value in sorted(moved.items()):
            print(f"move_code{code}_{half}_ns = {value:.4f}")
        print(f"move_late_ns = {max(moved.values()):.4f}")
        print(f"move_early_ns = {min(moved.values()):.4f}")


if __name__ == "__main__":
    sys.exit(command(main, "halfbridge"))
