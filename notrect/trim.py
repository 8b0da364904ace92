import math
from dataclasses import dataclass, field

CODES = 16
READINGS_PER_COMPARATOR = 8
COARSE_CODES = (0, 5, 10, 15)
# A late code costs reverse charge, which the mean VREC shows: it falls by about 1 mV at the first code past
# the best one, and by more at each further code. An early code opens the switch with current flowing and chatters
# until the current ends, which costs a terminal spike (VCE) but hardly any VREC, so the early side is flat to
# within the readings' scatter (0.6 mV over codes 4 to 11 at ss, 0 C, res/cap low). The search keeps the latest
# code whose reading lies within this window of the best one, the late edge of that flat top, at a cost of at most
# 1 mV of VREC (0.06%).
TOLERANCE = 1.0e-3


@dataclass
class TrimResult:
    code_a: int
    code_b: int
    best_vrec: float
    evaluations: list = field(default_factory=list)


def _choice(readings, tolerance):
    best_value = max(readings.values())
    best_code = min(code for code, value in readings.items() if value == best_value)
    chosen = min(code for code, value in readings.items() if value >= best_value - tolerance)
    return best_code, chosen


def _gap(readings, code, step):
    # unread codes next to code in the direction of step, up to the next read code
    run = []
    candidate = code + step
    while 0 <= candidate < CODES and candidate not in readings:
        run.append(candidate)
        candidate += step
    neighbour = candidate if 0 <= candidate < CODES else None
    return sorted(run), neighbour


def _next_code(readings, tolerance):
    best_code, chosen = _choice(readings, tolerance)
    floor = max(readings.values()) - tolerance

    # walk down from the lowest code in the window while the one below it is unread, to the late edge
    below_chosen, _ = _gap(readings, chosen, -1)
    if below_chosen:
        return below_chosen[-1]

    # a higher top between that code and the best reading would raise the window's floor: read midway
    between = [code for code in range(chosen + 1, best_code) if code not in readings]
    if between:
        return between[(len(between) - 1) // 2]

    # otherwise read beside the best: down while the code above it is unread or in the window, else one code up
    # toward its higher neighbour
    below, lower = _gap(readings, best_code, -1)
    above, upper = _gap(readings, best_code, 1)
    if below and (not above or upper is None or readings[upper] >= floor):
        return below[-1]
    if above and (not below or lower is None or readings[upper] > readings[lower]):
        return above[0]
    if below:
        return below[-1]
    return None


def _search_one(read, tolerance, budget):
    readings = {}
    for code in COARSE_CODES:
        readings[code] = read(code)
    while len(readings) < budget:
        code = _next_code(readings, tolerance)
        if code is None:
            break
        readings[code] = read(code)
    _, chosen = _choice(readings, tolerance)
    return chosen


def search(read_vrec, max_evaluations=16, tolerance=TOLERANCE, later_steps=0):
    if max_evaluations > 2 * READINGS_PER_COMPARATOR:
        raise ValueError(f"at most {2 * READINGS_PER_COMPARATOR} evaluations are allowed")
    if later_steps < 0 or int(later_steps) != later_steps:
        raise ValueError(f"later_steps must be a whole number of codes, not {later_steps!r}")
    per_comparator = min(READINGS_PER_COMPARATOR, max_evaluations // 2)
    if per_comparator < len(COARSE_CODES):
        raise ValueError(f"{max_evaluations} evaluations cannot cover the coarse pass of both comparators")

    evaluations = []
    cache = {}

    def read(code_a, code_b):
        if (code_a, code_b) not in cache:
            if len(evaluations) >= max_evaluations:
                raise RuntimeError("evaluation budget exceeded")
            value = float(read_vrec(code_a, code_b))
            if not math.isfinite(value):
                raise ValueError(f"VREC reading {value!r} at codes {code_a}, {code_b}")
            cache[code_a, code_b] = value
            evaluations.append((code_a, code_b, value))
        return cache[code_a, code_b]

    code_a = _search_one(lambda code: read(code, 0), tolerance, per_comparator)
    code_b = _search_one(lambda code: read(code_a, code), tolerance, per_comparator)

    return TrimResult(
        code_a=max(code_a - later_steps, 0),
        code_b=max(code_b - later_steps, 0),
        best_vrec=max(value for _, _, value in evaluations),
        evaluations=evaluations,
    )
