import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from notrect.halfbridge import lateness_limit
from notrect.rectifier import FREQUENCY, MAX_STEP, Bench
from notrect.spice import Corner, command


def report(figures):
    print(f"vrec_v = {figures.vrec_v:.5f}")
    print(f"pce_pct = {figures.pce_pct:.3f}")
    print(f"vce_pct = {figures.vce_pct:.3f}")
    print(f"reverse_pct = {figures.reverse_pct:.4f}")
    print(f"p_out_uw = {figures.p_out_uw:.2f}")
    print(f"turn_ons_min = {figures.turn_ons[0]}")
    print(f"turn_ons_max = {figures.turn_ons[1]}")
    print(f"turn_off_late_min_ns = {figures.turn_off_ns[0]:.3f}")
    print(f"turn_off_late_max_ns = {figures.turn_off_ns[1]:.3f}")
    print(f"turn_off_late_a_ns = {figures.turn_off_mean_ns[0]:.3f}")
    print(f"turn_off_late_b_ns = {figures.turn_off_mean_ns[1]:.3f}")
    print(f"gate_high_max_v = {max(figures.gate_high_v):.4f}")
    print(f"gate_high_a_v = {figures.gate_high_v[0]:.4f}")
    print(f"gate_high_b_v = {figures.gate_high_v[1]:.4f}")
    for name, value in figures.supply_ua.items():
        print(f"{name}_ua = {value:.3f}")
    print(f"cycles = {figures.cycles}")


def main():
    parser = argparse.ArgumentParser(description="trim, then the settled rectifier at the held codes")
    parser.add_argument("--max-step", default=MAX_STEP,
                        help=f"largest time step of every transient, as ngspice reads it (default {MAX_STEP})")
    options = parser.parse_args()
    corner = Corner()
    bench = Bench(corner, options.max_step)
    print(f"largest time step {options.max_step}")

    # untrimmed, both codes at 0, judged on the nominal part alone
    untrimmed = bench.settled(0, 0) if not corner.seed else None

    # trim at 27 C and nominal drive, then hold the codes at the corner
    result = bench.trim()
    for code_a, code_b, vrec in result.evaluations:
        print(f"trim evaluation {code_a:2d} {code_b:2d}: {vrec * 1e3:.3f} mV")
    trimmed = bench.settled(result.code_a, result.code_b, supply=True)

    print(f"code_a = {result.code_a}")
    print(f"code_b = {result.code_b}")
    print(f"trim_evaluations = {len(result.evaluations)}")
    report(trimmed)

    # held turn-off against the 2% reverse-charge lateness at the corner's drive and the settled VREC
    limit = lateness_limit(corner.vpk, trimmed.vrec_v, FREQUENCY) * 1e9
    print(f"lateness_2pct_ns = {limit:.4f}")
    print(f"held_in_time_ns = {limit - trimmed.turn_off_ns[1]:.4f}")

    if untrimmed is not None:
        print(f"reverse_untrimmed_pct = {untrimmed.reverse_pct:.4f}")
        print(f"pce_untrimmed_pct = {untrimmed.pce_pct:.3f}")
        print(f"vce_untrimmed_pct = {untrimmed.vce_pct:.3f}")
        print(f"turn_ons_untrimmed_max = {untrimmed.turn_ons[1]}")


if __name__ == "__main__":
    sys.exit(command(main, "rectifier"))
