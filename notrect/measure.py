import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names, scale="time"):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    if header[0] != scale:
        raise MeasureError(f"{path}: first column is not {scale} (written without wr_vecnames?)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column names (written without wr_singlescale?)")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = header.index(name.lower())

    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.empty((len(rows), len(header)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: field is not a number") from None
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise MeasureError(f"{path}:{row}: NaN or infinite value")

    time = data[:, 0]
    if not np.all(np.diff(time) > 0):
        row = int(np.nonzero(np.diff(time) <= 0)[0][0]) + 3
        raise MeasureError(f"{path}:{row}: {scale} does not increase")

    result = {scale: time.copy()}
    for name, index in columns.items():
        result[name] = data[:, index].copy()
    return result


def _series(time, *values):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be a 1-D array of at least two points")
    if not np.all(np.isfinite(time)) or not np.all(np.diff(time) > 0):
        raise MeasureError("time must be finite and strictly increasing")
    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.ndim == 0:
            value = np.full_like(time, float(value))
        if value.shape != time.shape:
            raise MeasureError(f"array of {value.size} points against {time.size} time points")
        if not np.all(np.isfinite(value)):
            raise MeasureError("NaN or infinite value in waveform")
        arrays.append(value)
    return time, arrays


def _check_window(time, t_start, t_end):
    span = time[-1] - time[0]
    slack = 1e-9 * span
    if not (math.isfinite(t_start) and math.isfinite(t_end)) or t_end <= t_start:
        raise MeasureError(f"empty window {t_start!r} to {t_end!r}")
    if t_start < time[0] - slack or t_end > time[-1] + slack:
        raise MeasureError(
            f"window {t_start:.6g} to {t_end:.6g} s outside record {time[0]:.6g} to {time[-1]:.6g} s")
    return max(t_start, time[0]), min(t_end, time[-1])


def _clip(time, value, t_start, t_end):
    t_start, t_end = _check_window(time, t_start, t_end)
    inside = (time > t_start) & (time < t_end)
    clipped_time = np.concatenate(([t_start], time[inside], [t_end]))
    clipped_value = np.interp(clipped_time, time, value)
    return clipped_time, clipped_value


def _trapezoid(time, value):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


def window(time, period, cycles):
    time, _ = _series(time)
    if not period > 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"bad window of {cycles!r} periods of {period!r} s")
    t_end = float(time[-1])
    t_start = t_end - int(cycles) * period
    if t_start < time[0]:
        raise MeasureError(
            f"record of {time[-1] - time[0]:.6g} s is shorter than {cycles} periods of {period:.6g} s")
    return t_start, t_end


def integral(time, value, t_start, t_end):
    time, (value,) = _series(time, value)
    return _trapezoid(*_clip(time, value, t_start, t_end))


def mean(time, value, t_start, t_end):
    time, (value,) = _series(time, value)
    clipped_time, clipped_value = _clip(time, value, t_start, t_end)
    return _trapezoid(clipped_time, clipped_value) / (clipped_time[-1] - clipped_time[0])


def output_power(time, vrec, r_load, c_store, t_start, t_end):
    time, (vrec,) = _series(time, vrec)
    if not r_load > 0 or not c_store >= 0:
        raise MeasureError(f"bad load {r_load!r} Ohm, {c_store!r} F")
    clipped_time, clipped_vrec = _clip(time, vrec, t_start, t_end)
    duration = clipped_time[-1] - clipped_time[0]
    resistive = _trapezoid(clipped_time, clipped_vrec**2) / duration / r_load
    stored = c_store * (clipped_vrec[-1] ** 2 - clipped_vrec[0] ** 2) / 2 / duration
    return resistive + stored


def input_power(time, v_ac, i_ac, t_start, t_end):
    time, (v_ac, i_ac) = _series(time, v_ac, i_ac)
    return mean(time, v_ac * i_ac, t_start, t_end)


def pce_pct(time, v_ac, i_ac, vrec, r_load, c_store, t_start, t_end):
    power_in = input_power(time, v_ac, i_ac, t_start, t_end)
    if not power_in > 0:
        raise MeasureError(f"input power {power_in:.6g} W is not positive")
    return 100.0 * output_power(time, vrec, r_load, c_store, t_start, t_end) / power_in


def vce_pct(time, v_ac, vrec, t_start, t_end):
    time, (v_ac, vrec) = _series(time, v_ac, vrec)
    _, clipped_ac = _clip(time, v_ac, t_start, t_end)
    peak = float(np.max(np.abs(clipped_ac)))
    if not peak > 0:
        raise MeasureError("input voltage is zero over the window")
    return 100.0 * mean(time, vrec, t_start, t_end) / peak


def _zeros(time, value):
    # time of every sign change, by linear interpolation
    low, high = value[:-1], value[1:]
    index = np.nonzero(low * high < 0)[0]
    fraction = low[index] / (low[index] - high[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def reverse_pct(time, v_ac, i_ac, t_start, t_end):
    time, (v_ac, i_ac) = _series(time, v_ac, i_ac)
    t_start, t_end = _check_window(time, t_start, t_end)

    # break the record at every zero of v and of i, so that neither changes sign within a step
    points = np.concatenate((time, _zeros(time, v_ac), _zeros(time, i_ac), [t_start, t_end]))
    points = np.unique(points[(points >= t_start) & (points <= t_end)])
    voltage = np.interp(points, time, v_ac)
    current = np.interp(points, time, i_ac)

    sign = np.sign(voltage[1:] + voltage[:-1]) * np.sign(current[1:] + current[:-1])
    charge = 0.5 * (np.abs(current[1:]) + np.abs(current[:-1])) * np.diff(points)
    forward = float(np.sum(charge[sign > 0]))
    reverse = float(np.sum(charge[sign < 0]))
    if not forward > 0:
        raise MeasureError("no forward charge in the window")
    return 100.0 * reverse / forward


def settling(time, vrec, period, half_cycles=10):
    time, (vrec,) = _series(time, vrec)
    t_start, t_end = window(time, period, 2 * half_cycles)
    t_middle = t_end - half_cycles * period
    return abs(mean(time, vrec, t_middle, t_end) - mean(time, vrec, t_start, t_middle))


def is_settled(time, vrec, period, half_cycles=10, tolerance=0.2e-3):
    return settling(time, vrec, period, half_cycles) < tolerance


def _crossings(time, value, rising):
    # a sample exactly at zero counts as above it, so a touch from above is no crossing
    above = value >= 0
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    low, high = value[index], value[index + 1]
    fraction = low / (low - high)
    return time[index] + fraction * (time[index + 1] - time[index])


def t_cross(time, value, level, rising=True, after=0.0):
    time, (value,) = _series(time, value)
    times = _crossings(time, value - level, rising)
    times = times[times > after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.6g} after {after:.6g} s")
    return float(times[0])


def t90(time, vrec, v_final):
    if not v_final > 0:
        raise MeasureError(f"final value {v_final!r} V is not positive")
    return t_cross(time, vrec, 0.9 * v_final, rising=True)


def _gate_edges(time, v_gate, v_rec, t_start, t_end, rising):
    time, (v_gate, v_rec) = _series(time, v_gate, v_rec)
    t_start, t_end = _check_window(time, t_start, t_end)
    times = _crossings(time, v_gate - 0.5 * v_rec, rising)
    return [float(t) for t in times if t_start <= t <= t_end]


def turn_ons(time, v_gate, v_rec, t_start, t_end):
    return _gate_edges(time, v_gate, v_rec, t_start, t_end, rising=False)


def turn_offs(time, v_gate, v_rec, t_start, t_end):
    return _gate_edges(time, v_gate, v_rec, t_start, t_end, rising=True)


def turn_ons_per_cycle(time, v_gate, vrec, period, t_start, t_end):
    cycles = int(math.floor((t_end - t_start) / period + 1e-6))
    if cycles < 1:
        raise MeasureError(f"window of {t_end - t_start:.6g} s holds no whole period")
    edges = np.array(turn_ons(time, v_gate, vrec, t_start, t_start + cycles * period))

    # cycles are counted from t_start, so the window should start away from any turn-on
    cycle = np.floor((edges - t_start) / period).astype(int)
    counts = np.bincount(np.clip(cycle, 0, cycles - 1), minlength=cycles)
    return int(counts.min()), int(counts.max())


def _conduction_ends(time, current, fraction=0.1):
    above = current > 0
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    ends = np.nonzero(above[:-1] & ~above[1:])[0]
    if ends.size == 0:
        return np.empty(0)
    threshold = fraction * float(np.max(current))
    kept = []
    for end in ends:
        earlier = starts[starts <= end]
        start = int(earlier[-1]) if earlier.size else 0
        if np.max(current[start:end + 1]) >= threshold:
            kept.append(end)
    index = np.array(kept, dtype=int)
    low, high = current[index], current[index + 1]
    return time[index] + low / (low - high) * (time[index + 1] - time[index])


def turn_off_vs_zero_current(time, v_gate, vrec, i_switch, t_start, t_end):
    time, (v_gate, vrec, i_switch) = _series(time, v_gate, vrec, i_switch)
    offs = turn_offs(time, v_gate, vrec, t_start, t_end)
    if not offs:
        raise MeasureError("no turn-off in the window")

    # take zeros from the whole record, since the nearest may lie outside the window, and
    # only those that end a conduction lobe, so that ringing near zero after turn-off is ignored
    zeros = _conduction_ends(time, i_switch)
    if zeros.size == 0:
        raise MeasureError("switch current never falls through zero")
    result = []
    for t_off in offs:
        nearest = zeros[np.argmin(np.abs(zeros - t_off))]
        result.append(float(t_off - nearest))
    return result


def turn_off_range(time, v_gate, vrec, i_switch, t_start, t_end):
    lateness = turn_off_vs_zero_current(time, v_gate, vrec, i_switch, t_start, t_end)
    return min(lateness), max(lateness)


@dataclass(frozen=True)
class GateLow:
    gate: str
    start: float
    end: float
    vrec: float

    @property
    def length(self):
        return self.end - self.start


def _zero_between(time, value, index):
    fraction = value[index] / (value[index] - value[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def gate_low_stretches(time, v_gate, vrec, gate=""):
    """Each stretch with the gate below vrec/2, with the highest vrec within it.

    A stretch that is still open at either end of the record is cut there.
    """
    time, (v_gate, vrec) = _series(time, v_gate, vrec)
    margin = v_gate - 0.5 * vrec
    low = margin < 0
    bounds = np.concatenate(([0], np.nonzero(low[1:] != low[:-1])[0] + 1, [time.size]))
    stretches = []
    for first, stop in zip(bounds[:-1], bounds[1:]):
        if not low[first]:
            continue
        start = float(time[0]) if first == 0 else _zero_between(time, margin, first - 1)
        end = float(time[-1]) if stop == time.size else _zero_between(time, margin, stop - 1)
        peak = max(float(np.max(vrec[first:stop])), *np.interp([start, end], time, vrec))
        stretches.append(GateLow(gate, start, end, float(peak)))
    return stretches


def _all_gate_low(time, gates, vrec):
    if not gates:
        raise MeasureError("no gate waveform")
    stretches = []
    for gate, v_gate in gates.items():
        stretches += gate_low_stretches(time, v_gate, vrec, gate)
    return stretches


def longest_gate_low(time, gates, vrec):
    """The longest stretch of any gate in gates (name to waveform) below vrec/2."""
    stretches = _all_gate_low(time, gates, vrec)
    if not stretches:
        raise MeasureError("no gate falls below vrec/2")
    return max(stretches, key=lambda stretch: (stretch.length, stretch.vrec))


def worst_gate_low(time, gates, vrec, min_length):
    """Of the stretches below vrec/2 longer than min_length, the one that reaches the highest vrec, or None."""
    if not min_length > 0:
        raise MeasureError(f"bad stretch length {min_length!r} s")
    stretches = [stretch for stretch in _all_gate_low(time, gates, vrec) if stretch.length > min_length]
    if not stretches:
        return None
    return max(stretches, key=lambda stretch: (stretch.vrec, stretch.length))


@dataclass(frozen=True)
class Conduction:
    zero: float
    turn_on: float
    turn_off: float
    gate_high: float

    @property
    def lateness(self):
        return self.turn_off - self.zero


def conductions(time, v_gate, vrec, i_switch, span, t_start, t_end):
    """Each conduction whose current ends in the window: its first turn-on, last turn-off and highest gate.

    The turn-offs within span of a zero of the current belong to that conduction, so a bounce early in
    the conduction does not stand for its turn-off. A zero whose span starts before the record, or whose
    span the record cuts while the gate is still low, is skipped, and a zero with no turn-off is a cycle
    without a switch-driven conduction. So is a zero while this switch is off and before its turn-on: the
    current can ring through zero after the other switch opens late, before this one closes.
    """
    time, (v_gate, vrec, i_switch) = _series(time, v_gate, vrec, i_switch)
    t_start, t_end = _check_window(time, t_start, t_end)
    if not span > 0:
        raise MeasureError(f"bad span {span!r} s")
    zeros = _conduction_ends(time, i_switch)
    if zeros.size == 0:
        raise MeasureError("switch current never falls through zero")
    ons = np.array(turn_ons(time, v_gate, vrec, time[0], time[-1]))
    offs = np.array(turn_offs(time, v_gate, vrec, time[0], time[-1]))

    result = []
    for zero in zeros:
        if not t_start <= zero <= t_end or zero - span < time[0]:
            continue
        if zero + span > time[-1] and v_gate[-1] < 0.5 * vrec[-1]:
            continue
        mine = offs[(offs > zero - span) & (offs <= zero + span)]
        if mine.size == 0:
            continue
        last_off = float(mine[-1])
        earlier = ons[(ons > zero - span) & (ons <= zero)]
        if earlier.size == 0:
            if np.interp(zero, time, v_gate) >= 0.5 * np.interp(zero, time, vrec):
                continue
            raise MeasureError(f"gate low at the zero {zero:.6g} s with no turn-on within {span:.3g} s before it")
        first_on = float(earlier[0])
        _, clipped_gate = _clip(time, v_gate, first_on, last_off)
        result.append(Conduction(float(zero), first_on, last_off, float(np.max(clipped_gate))))
    if not result:
        raise MeasureError(f"no switch-driven conduction ends between {t_start:.6g} and {t_end:.6g} s")
    return result
