import math

import numpy as np

from notrect import measure
from notrect.measure import MeasureError

# the specification's reverse charge limit, as a fraction of forward charge
REVERSE_LIMIT = 0.02

# a code is set while its comparator's terminal is low, a quarter period before the comparator's
# active half (cycle phase 0 for a, 0.5 for b)
SWITCH_PHASE = {"a": -0.25, "b": 0.25}
ACTIVE_START = {"a": 0.0, "b": 0.5}


def schedule(codes, warmup):
    """Code of every cycle: the first code repeated for the warm-up cycles, then one code a cycle."""
    codes = list(codes)
    if not codes or warmup < 0:
        raise ValueError("need at least one code and a non-negative warm-up")
    for code in codes:
        if not 0 <= code <= 15:
            raise ValueError(f"trim code {code} out of range")
    return [codes[0]] * warmup + codes


def bit_pwl(cycles, bit, level, period, half, edge=1e-9):
    """PWL points of one trim pin: the bit of each cycle's code, switched at the half's phase."""
    phase = SWITCH_PHASE[half]
    value = level if cycles[0] >> bit & 1 else 0.0
    points = [(0.0, value)]
    for cycle, code in enumerate(cycles[1:], start=1):
        new = level if code >> bit & 1 else 0.0
        if new == value:
            continue
        t_switch = (cycle + phase) * period
        points += [(t_switch, value), (t_switch + edge, new)]
        value = new
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def active_window(cycle, period, half):
    """The part of a cycle in which one comparator conducts and turns off, up to its next code change."""
    return (cycle + ACTIVE_START[half]) * period, (cycle + 1 + SWITCH_PHASE[half]) * period


def lateness(time, v_gate, vrec, current, t_start, t_end):
    """First and last turn-off in the window against the end of the conduction lobe (positive is late).

    A code that turns off early chatters: the switch opens, the terminal jumps and it closes again, so
    the window holds several turn-offs. The lobe is the one that ends nearest the last turn-off.
    """
    time, (v_gate, vrec, current) = measure._series(time, v_gate, vrec, current)
    offs = measure.turn_offs(time, v_gate, vrec, t_start, t_end)
    if not offs:
        raise MeasureError(f"no turn-off between {t_start:.6g} and {t_end:.6g} s")
    ends = measure._conduction_ends(time, current)
    if ends.size == 0:
        raise MeasureError("switch current never falls through zero")
    zero = ends[np.argmin(np.abs(ends - offs[-1]))]
    return offs[0] - zero, offs[-1] - zero


def turn_on_delay(time, v_terminal, vrec, v_gate, t_start, t_end):
    """Terminal rising through VREC to the gate falling through VREC/2, first of each in the window."""
    time, (v_terminal, vrec, v_gate) = measure._series(time, v_terminal, vrec, v_gate)
    crossing = measure.t_cross(time, v_terminal - vrec, 0.0, rising=True, after=t_start)
    ons = measure.turn_ons(time, v_gate, vrec, t_start, t_end)
    if crossing > t_end or not ons:
        raise MeasureError(f"no turn-on between {t_start:.6g} and {t_end:.6g} s")
    return ons[0] - crossing


def lateness_limit(vpk, vrec, frequency, fraction=REVERSE_LIMIT):
    """Lateness whose reverse charge is the given fraction of the forward charge of one half cycle.

    The switch conducts while the source's open-circuit voltage vpk sin(wt) exceeds VREC, and its current
    is that excess over the source and switch resistance. A switch still closed t seconds after zero
    current passes slope * t^2 / 2 back, at the slope the current had there. The resistance cancels,
    so the limit needs only the drive and VREC.
    """
    if not (vpk > 0 and frequency > 0 and 0 < fraction < 1):
        raise MeasureError(f"bad source {vpk!r} V at {frequency!r} Hz, or fraction {fraction!r}")
    if not 0 <= vrec < vpk:
        raise MeasureError(f"VREC {vrec!r} V is outside 0 to the drive amplitude {vpk!r} V")
    omega = 2 * math.pi * frequency
    angle = math.asin(vrec / vpk)
    excess = (2 * vpk * math.cos(angle) - vrec * (math.pi - 2 * angle)) / omega
    slope = vpk * omega * math.cos(angle)
    return math.sqrt(2.0 * fraction * excess / slope)


def gate_margin(time, v_gate, vrec, threshold, t_start, t_end, duration):
    """Least margin of the gate below VREC less threshold over the first duration of conduction.

    Conduction starts where the gate first falls through VREC less threshold in the window. The gate's own
    fall is left out: the margin is taken from the end of that fall, the first sample at which the gate no
    longer falls, so only a rise back within duration counts. Negative when the gate rises above the level.
    """
    time, (v_gate, vrec) = measure._series(time, v_gate, vrec)
    if not duration > 0:
        raise MeasureError(f"bad duration {duration!r} s")
    margin = vrec - threshold - v_gate
    starts = [t for t in measure._crossings(time, margin, rising=True) if t_start <= t <= t_end]
    if not starts:
        raise MeasureError(f"the gate never falls below VREC less {threshold:.4g} V between {t_start:.6g} and "
                           f"{t_end:.6g} s")
    start = starts[0]
    if start + duration > time[-1]:
        raise MeasureError(f"record ends within {duration:.3g} s of the conduction at {start:.6g} s")
    after = np.nonzero(time > start)[0]
    rising = after[:-1][np.diff(v_gate[after]) >= 0]
    floor = float(time[rising[0]]) if rising.size else float(time[-1])
    if floor >= start + duration:
        return float(np.interp(start + duration, time, margin))
    _, clipped = measure._clip(time, margin, floor, start + duration)
    return float(np.min(clipped))


def switch_threshold(v_gate, current, vrec, level):
    """Gate drive below VREC at which the switch's current, swept against its gate, falls through level."""
    v_gate, (current,) = measure._series(v_gate, current)
    if not level > 0:
        raise MeasureError(f"bad current level {level!r} A")
    try:
        gate = measure.t_cross(v_gate, current, level, rising=False, after=-math.inf)
    except MeasureError:
        raise MeasureError(
            f"the switch's current never falls through {level:.3g} A between gate levels "
            f"{v_gate[0]:.3g} and {v_gate[-1]:.3g} V") from None
    return vrec - gate


def moves(trim, corner, codes):
    """Last turn-off at the corner less that at the trim condition, for each (half, code) of codes."""
    result = {}
    for half in "ab":
        for code in codes:
            if (half, code) not in trim or (half, code) not in corner:
                raise MeasureError(f"no turn-off of half {half} at code {code} under both conditions")
            result[half, code] = corner[half, code] - trim[half, code]
    return result
