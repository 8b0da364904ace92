import math
from pathlib import Path

import numpy as np
import pytest

from notrect import measure
from notrect.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = 2.1e6
PERIOD = 1 / FREQUENCY
OMEGA = 2 * math.pi * FREQUENCY


def uneven_time(cycles, points_per_cycle=2000, seed=1):
    # ngspice-like steps: spacing varies by a factor of four
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.4, 1.6, cycles * points_per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * cycles * PERIOD / time[-1]


# wrdata files

def test_read_wrdata_returns_requested_columns():
    data = measure.read_wrdata(CASES / "wrdata_good.txt", ["v(vrec)", "i(vsource)"])
    assert set(data) == {"time", "v(vrec)", "i(vsource)"}
    assert data["time"] == pytest.approx([0, 1e-9, 2.5e-9, 4e-9, 7.5e-9])
    assert data["v(vrec)"][2] == pytest.approx(1.5001)
    assert data["i(vsource)"][-1] == pytest.approx(5.97e-5)


@pytest.mark.parametrize("name", [
    "wrdata_missing_column.txt",
    "wrdata_text_in_number.txt",
    "wrdata_empty.txt",
    "wrdata_nan.txt",
    "wrdata_time_backwards.txt",
    "wrdata_header_only.txt",
    "no_such_file.txt",
])
def test_read_wrdata_refuses_bad_file(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name, ["v(vrec)"])


def test_read_wrdata_refuses_missing_name():
    with pytest.raises(MeasureError, match="v\\(g1\\)"):
        measure.read_wrdata(CASES / "wrdata_good.txt", ["v(vrec)", "v(g1)"])


# window, mean and integral

def test_window_is_last_whole_cycles():
    time = uneven_time(30)
    t_start, t_end = measure.window(time, PERIOD, 20)
    assert t_end == time[-1]
    assert t_start == pytest.approx(10 * PERIOD, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.window(time, PERIOD, 31)


def test_mean_weights_uneven_steps():
    # dense samples where the value is high: a sample average would read near 1.8
    time = np.concatenate((np.linspace(0, 1, 11), np.linspace(1.01, 2, 100)))
    value = np.where(time < 1, 0.0, 2.0)
    value[10] = 0.0
    assert np.mean(value) > 1.5
    assert measure.mean(time, value, 0.0, 2.0) == pytest.approx((2.0 * 0.99 + 0.01) / 2, rel=1e-12)


def test_window_ends_are_interpolated():
    time = np.array([0.0, 1.0, 4.0, 5.0])
    value = 3.0 * time
    assert measure.integral(time, value, 0.5, 2.5) == pytest.approx(1.5 * (2.5**2 - 0.5**2), rel=1e-12)
    assert measure.mean(time, value, 0.5, 2.5) == pytest.approx(4.5, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.mean(time, value, -1.0, 2.0)
    with pytest.raises(MeasureError):
        measure.mean(time, value, 2.0, 2.0)


def test_mismatched_or_bad_arrays_raise():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.mean(time, np.array([1.0, 2.0]), 0.0, 2.0)
    with pytest.raises(MeasureError):
        measure.mean(time, np.array([1.0, math.nan, 2.0]), 0.0, 2.0)
    with pytest.raises(MeasureError):
        measure.mean(np.array([0.0, 2.0, 1.0]), np.ones(3), 0.0, 1.0)


# power, PCE and VCE

def test_pce_of_resistive_source_into_fixed_output():
    time = uneven_time(25)
    amplitude, r_source = 2.0, 1000.0
    v_ac = amplitude * np.sin(OMEGA * time)
    i_ac = v_ac / r_source
    vrec = np.full_like(time, 1.5)
    t_start, t_end = measure.window(time, PERIOD, 20)

    assert measure.input_power(time, v_ac, i_ac, t_start, t_end) == pytest.approx(2e-3, rel=1e-5)
    pce = measure.pce_pct(time, v_ac, i_ac, vrec, 2400.0, 10e-9, t_start, t_end)
    assert pce == pytest.approx(100 * (1.5**2 / 2400) / 2e-3, rel=1e-5)


def test_pce_of_ideal_bridge_is_full():
    time = uneven_time(25)
    v_ac = 3.0 * np.sin(OMEGA * time)
    i_ac = v_ac / 2400.0
    vrec = np.abs(v_ac)
    t_start, t_end = measure.window(time, PERIOD, 20)
    assert measure.pce_pct(time, v_ac, i_ac, vrec, 2400.0, 0.0, t_start, t_end) == pytest.approx(100, rel=1e-5)


def test_pce_refuses_power_flowing_out():
    time = uneven_time(25)
    v_ac = 3.0 * np.sin(OMEGA * time)
    t_start, t_end = measure.window(time, PERIOD, 20)
    with pytest.raises(MeasureError):
        measure.pce_pct(time, v_ac, -v_ac / 1000, np.ones_like(time), 2400.0, 0.0, t_start, t_end)
    with pytest.raises(MeasureError):
        measure.pce_pct(time, v_ac, np.zeros_like(time), np.ones_like(time), 2400.0, 0.0, t_start, t_end)


def test_output_power_counts_stored_energy():
    # a ramp from 1.5 V at 2 us to 1.6 V at 12 us, window ends between samples
    time = np.concatenate(([0.0], np.sort(np.random.default_rng(3).uniform(0.1e-6, 14.9e-6, 400)), [15e-6]))
    vrec = 1.5 + 0.1 * (time - 2e-6) / 10e-6
    r_load, c_store = 2400.0, 10e-9
    v0, v1, duration = 1.5, 1.6, 10e-6

    resistive = (v0**2 + v0 * v1 + v1**2) / 3 / r_load
    stored = c_store * (v1**2 - v0**2) / 2 / duration
    assert stored > 0.1 * resistive
    power = measure.output_power(time, vrec, r_load, c_store, 2e-6, 12e-6)
    assert power == pytest.approx(resistive + stored, rel=1e-4)

    falling = 1.6 - 0.1 * (time - 3e-6) / 10e-6
    falling = measure.output_power(time, falling, r_load, c_store, 3e-6, 13e-6)
    assert falling == pytest.approx(resistive - stored, rel=1e-4)


def test_vce_of_known_ratio():
    time = uneven_time(25)
    v_ac = 3.0 * np.sin(OMEGA * time)
    vrec = 1.2 + 0.01 * np.sin(2 * OMEGA * time)
    t_start, t_end = measure.window(time, PERIOD, 20)
    assert measure.vce_pct(time, v_ac, vrec, t_start, t_end) == pytest.approx(40.0, rel=1e-4)
    assert measure.vce_pct(time, -v_ac, vrec, t_start, t_end) == pytest.approx(40.0, rel=1e-4)


# reverse charge

def test_reverse_charge_of_lagging_current():
    # a sine current lagging by phi returns tan(phi/2)^2 of its forward charge
    phi = 2 * math.atan(math.sqrt(0.05))
    time = uneven_time(25, points_per_cycle=500)
    v_ac = 3.0 * np.sin(OMEGA * time)
    i_ac = 1e-3 * np.sin(OMEGA * time - phi)
    t_start, t_end = measure.window(time, PERIOD, 20)
    assert measure.reverse_pct(time, v_ac, i_ac, t_start, t_end) == pytest.approx(5.0, rel=1e-3)
    assert measure.reverse_pct(time, v_ac, 1e-3 * np.sin(OMEGA * time + phi), t_start, t_end) == pytest.approx(5.0, rel=1e-3)


def test_reverse_charge_splits_steps_at_zero():
    # forward 2.5, reverse 0.5, both exact only when the steps are split at the zeros
    time = np.array([0.0, 1.0, 3.0, 4.0])
    v_ac = np.ones(4)
    i_ac = np.array([-1.0, 1.0, 1.0, -1.0])
    assert measure.reverse_pct(time, v_ac, i_ac, 0.0, 4.0) == pytest.approx(20.0, rel=1e-12)
    assert measure.reverse_pct(time, -v_ac, -i_ac, 0.0, 4.0) == pytest.approx(20.0, rel=1e-12)
    assert measure.reverse_pct(time, -v_ac, i_ac, 0.0, 4.0) == pytest.approx(500.0, rel=1e-12)


def test_reverse_charge_without_forward_charge_raises():
    time = uneven_time(25, points_per_cycle=200)
    v_ac = np.sin(OMEGA * time)
    t_start, t_end = measure.window(time, PERIOD, 20)
    with pytest.raises(MeasureError):
        measure.reverse_pct(time, v_ac, -np.abs(v_ac) * np.sign(v_ac), t_start, t_end)


# settling and start-up

def settling_record(cycles, tau, v_final=1.66, step=0.5):
    time = uneven_time(cycles, points_per_cycle=400)
    ripple = 5e-3 * np.sin(2 * OMEGA * time)
    return time, v_final - step * np.exp(-time / tau) + ripple


def expected_settling(t_end, tau, step=0.5, half_cycles=10):
    def mean_of_decay(a, b):
        return step * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)
    middle, start = t_end - half_cycles * PERIOD, t_end - 2 * half_cycles * PERIOD
    return mean_of_decay(start, middle) - mean_of_decay(middle, t_end)


def test_settling_of_exponential():
    tau = 15 * PERIOD
    time, vrec = settling_record(100, tau)
    expected = expected_settling(time[-1], tau)
    assert expected == pytest.approx(0.86e-3, rel=0.01)
    assert measure.settling(time, vrec, PERIOD) == pytest.approx(expected, rel=1e-3)
    assert not measure.is_settled(time, vrec, PERIOD)

    time, vrec = settling_record(150, tau)
    expected = expected_settling(time[-1], tau)
    assert expected < 0.1e-3
    assert measure.settling(time, vrec, PERIOD) == pytest.approx(expected, rel=1e-2)
    assert measure.is_settled(time, vrec, PERIOD)


def test_settling_needs_two_halves():
    time, vrec = settling_record(15, 20 * PERIOD)
    with pytest.raises(MeasureError):
        measure.settling(time, vrec, PERIOD)


def test_t90_of_exponential():
    tau = 10e-6
    time = np.sort(np.concatenate(([0.0, 100e-6], np.random.default_rng(5).uniform(0, 100e-6, 20000))))
    vrec = 1.66 * (1 - np.exp(-time / tau))
    assert measure.t90(time, vrec, 1.66) == pytest.approx(tau * math.log(10), rel=1e-4)
    with pytest.raises(MeasureError):
        measure.t90(time, 0.85 * vrec, 1.66)


def test_t_cross_direction_and_after():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.t_cross(time, value, 0.5) == pytest.approx(0.25)
    assert measure.t_cross(time, value, 0.5, rising=False) == pytest.approx(1.75)
    assert measure.t_cross(time, value, 0.5, after=1.0) == pytest.approx(2.25)
    with pytest.raises(MeasureError):
        measure.t_cross(time, value, 0.5, after=3.0)


# switch timing

def gate_waveform(pulses, cycles, vrec=1.6, edge=0.5e-9):
    # gate rests at vrec and is pulled to vss for each (start, stop) pulse
    points = [(0.0, vrec)]
    for start, stop in pulses:
        points += [(start, vrec), (start + edge, 0.0), (stop, 0.0), (stop + edge, vrec)]
    points.append((cycles * PERIOD, vrec))
    time, value = map(np.array, zip(*points))
    return time, value


def test_turn_on_and_off_times():
    time, v_gate = gate_waveform([(100e-9, 200e-9)], 1)
    vrec = np.full_like(time, 1.6)
    assert measure.turn_ons(time, v_gate, vrec, 0.0, PERIOD) == pytest.approx([100.25e-9])
    assert measure.turn_offs(time, v_gate, vrec, 0.0, PERIOD) == pytest.approx([200.25e-9])

    # a threshold that follows vrec: half of 1.2 V is reached after 1.0 V of the 1.6 V fall
    assert measure.turn_ons(time, v_gate, 0.75 * vrec, 0.0, PERIOD) == pytest.approx([100e-9 + 0.5e-9 / 1.6])


def test_double_turn_on_is_counted():
    on = [(k * PERIOD + 100e-9, k * PERIOD + 300e-9) for k in range(6)]
    time, v_gate = gate_waveform(on, 6)
    vrec = np.full_like(time, 1.6)
    assert measure.turn_ons_per_cycle(time, v_gate, vrec, PERIOD, 0.0, 6 * PERIOD) == (1, 1)

    double = on[:4] + [(3 * PERIOD + 320e-9, 3 * PERIOD + 350e-9)] + on[4:]
    time, v_gate = gate_waveform(double, 6)
    vrec = np.full_like(time, 1.6)
    assert measure.turn_ons_per_cycle(time, v_gate, vrec, PERIOD, 0.0, 6 * PERIOD) == (1, 2)

    missing = on[:2] + on[3:]
    time, v_gate = gate_waveform(missing, 6)
    vrec = np.full_like(time, 1.6)
    assert measure.turn_ons_per_cycle(time, v_gate, vrec, PERIOD, 0.0, 6 * PERIOD) == (0, 1)


def switch_current(time, zeros, lobe=150e-9, peak=1.3e-3):
    # one half-sine lobe ending at each zero, then a short reverse tail
    current = np.zeros_like(time)
    for zero in zeros:
        inside = (time > zero - lobe) & (time < zero + 5e-9)
        current[inside] = peak * np.sin(math.pi * (zero - time[inside]) / lobe)
    return current


def test_turn_off_against_zero_current():
    zeros = [k * PERIOD + 300e-9 for k in range(4)]
    offsets = [3e-9, -2e-9, 3e-9, -2e-9]
    pulses = [(zero - 150e-9, zero + offset - 0.25e-9) for zero, offset in zip(zeros, offsets)]
    time_gate, v_gate = gate_waveform(pulses, 4)
    time = np.union1d(time_gate, np.linspace(0, 4 * PERIOD, 20001))
    v_gate = np.interp(time, time_gate, v_gate)
    vrec = np.full_like(time, 1.6)
    current = switch_current(time, zeros)

    lateness = measure.turn_off_vs_zero_current(time, v_gate, vrec, current, 0.0, 4 * PERIOD)
    assert lateness == pytest.approx(offsets, abs=20e-12)
    assert measure.turn_off_range(time, v_gate, vrec, current, 0.0, 4 * PERIOD) == pytest.approx((-2e-9, 3e-9), abs=20e-12)

    late_first = measure.turn_off_range(time, v_gate, vrec, current, 0.0, PERIOD)
    early_first = measure.turn_off_range(time, v_gate, vrec, current, PERIOD, 2 * PERIOD)
    assert late_first == pytest.approx((3e-9, 3e-9), abs=20e-12)
    assert early_first == pytest.approx((-2e-9, -2e-9), abs=20e-12)


def test_turn_off_ignores_ringing_near_zero():
    zeros = [300e-9]
    time_gate, v_gate = gate_waveform([(150e-9, 303e-9)], 1)
    time = np.union1d(time_gate, np.linspace(0, PERIOD, 5001))
    v_gate = np.interp(time, time_gate, v_gate)
    current = switch_current(time, zeros) + 1e-6 * np.sin(2 * math.pi * time / 4e-9) * (time > 304e-9)
    lateness = measure.turn_off_vs_zero_current(time, v_gate, np.full_like(time, 1.6), current, 0.0, PERIOD)
    assert lateness == pytest.approx([3.25e-9], abs=20e-12)


def test_turn_off_missing_raises():
    time = np.linspace(0, PERIOD, 1001)
    v_gate = np.full_like(time, 1.6)
    with pytest.raises(MeasureError):
        measure.turn_off_range(time, v_gate, v_gate, switch_current(time, [300e-9]), 0.0, PERIOD)


# gate-low stretches during start-up

def on_grid(time, pairs):
    # resample (time, value) pairs onto one time grid
    return [np.interp(time, *pair) for pair in pairs]


def test_gate_low_stretch_of_known_length():
    time, v_gate = gate_waveform([(100e-9, 400e-9)], 1)
    vrec = np.full_like(time, 1.6)
    (stretch,) = measure.gate_low_stretches(time, v_gate, vrec, "g1")
    assert stretch.gate == "g1"
    assert stretch.start == pytest.approx(100.25e-9, abs=1e-12)
    assert stretch.end == pytest.approx(400.25e-9, abs=1e-12)
    assert stretch.length == pytest.approx(300e-9, abs=1e-12)
    assert stretch.vrec == pytest.approx(1.6)

    # slow edges cross vrec/2 at their middle
    time = np.array([0.0, 100e-9, 200e-9, 500e-9, 600e-9, 700e-9])
    v_gate = np.array([1.6, 1.6, 0.0, 0.0, 1.6, 1.6])
    (stretch,) = measure.gate_low_stretches(time, v_gate, np.full_like(time, 1.6))
    assert (stretch.start, stretch.end) == pytest.approx((150e-9, 550e-9), abs=1e-12)


def test_gate_low_takes_highest_vrec_within_the_stretch():
    # vrec peaks at 0.7 V inside the stretch and is lower at both of its edges
    time = np.array([0.0, 200e-9, 201e-9, 400e-9, 600e-9, 601e-9, 1e-6])
    vrec = np.interp(time, [0.0, 400e-9, 1e-6], [0.5, 0.7, 0.6])
    v_gate = vrec.copy()
    v_gate[2:5] = 0.0
    (stretch,) = measure.gate_low_stretches(time, v_gate, vrec)
    assert stretch.length == pytest.approx(400e-9, abs=1e-11)
    assert stretch.vrec == pytest.approx(0.7)


def test_gate_low_open_at_the_record_ends():
    time = np.array([0.0, 50e-9, 51e-9, 900e-9, 901e-9, 1e-6])
    v_gate = np.array([0.0, 0.0, 1.6, 1.6, 0.0, 0.0])
    stretches = measure.gate_low_stretches(time, v_gate, np.full_like(time, 1.6))
    edges = [edge for stretch in stretches for edge in (stretch.start, stretch.end)]
    assert edges == pytest.approx([0.0, 50.5e-9, 900.5e-9, 1e-6], abs=1e-12)


def ramp(time):
    return np.interp(time, [0.0, 3 * PERIOD], [0.5, 0.95])


def two_gates():
    # one long stretch at low vrec, then a shorter one at higher vrec and a short pulse higher still
    time_a, gate_a = gate_waveform([(100e-9, 400e-9)], 3)
    time_b, gate_b = gate_waveform([(600e-9, 850e-9), (1200e-9, 1350e-9)], 3)
    time = np.union1d(time_a, time_b)
    vrec = ramp(time)
    gate_a, gate_b = on_grid(time, [(time_a, gate_a), (time_b, gate_b)])
    # the buffers' rail follows vrec
    return time, gate_a / 1.6 * vrec, gate_b / 1.6 * vrec, vrec


@pytest.mark.parametrize("order", [("g1", "g2"), ("g2", "g1")])
def test_longest_and_worst_gate_low_over_both_gates(order):
    time, long_low, high_low, vrec = two_gates()
    long_gate, high_gate = order
    gates = {"g1": None, "g2": None}
    gates[long_gate], gates[high_gate] = long_low, high_low

    longest = measure.longest_gate_low(time, gates, vrec)
    assert longest.gate == long_gate
    assert longest.length == pytest.approx(300e-9, rel=1e-3)
    assert longest.vrec == pytest.approx(ramp(400.25e-9), rel=1e-4)

    # the 150 ns pulse reaches a higher vrec but is shorter than half a period
    worst = measure.worst_gate_low(time, gates, vrec, PERIOD / 2)
    assert worst.gate == high_gate
    assert worst.length == pytest.approx(250e-9, rel=1e-3)
    assert worst.vrec == pytest.approx(ramp(850.25e-9), rel=1e-4)
    assert measure.worst_gate_low(time, gates, vrec, 100e-9).length == pytest.approx(150e-9, rel=1e-3)


def test_worst_gate_low_is_none_without_a_long_stretch():
    time, v_gate = gate_waveform([(100e-9, 300e-9)], 1)
    vrec = np.full_like(time, 1.6)
    assert measure.worst_gate_low(time, {"g1": v_gate}, vrec, PERIOD / 2) is None


def test_gate_low_refuses_bad_input():
    time, v_gate = gate_waveform([(100e-9, 400e-9)], 1)
    vrec = np.full_like(time, 1.6)
    with pytest.raises(MeasureError):
        measure.longest_gate_low(time, {}, vrec)
    with pytest.raises(MeasureError):
        measure.worst_gate_low(time, {}, vrec, PERIOD / 2)
    with pytest.raises(MeasureError):
        measure.longest_gate_low(time, {"g1": vrec}, vrec)
    with pytest.raises(MeasureError):
        measure.longest_gate_low(time, {"g1": v_gate[:-1]}, vrec)
    garbled = v_gate.copy()
    garbled[3] = math.nan
    with pytest.raises(MeasureError):
        measure.longest_gate_low(time, {"g1": v_gate, "g2": garbled}, vrec)
    with pytest.raises(MeasureError):
        measure.worst_gate_low(time[::-1], {"g1": v_gate}, vrec, PERIOD / 2)
    with pytest.raises(MeasureError):
        measure.worst_gate_low(time, {"g1": v_gate}, vrec, 0.0)


def test_read_wrdata_of_a_dc_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep i(vac1)\n 0.0 1e-12\n 0.5 2e-6\n 1.0 3e-3\n")
    data = measure.read_wrdata(path, ["i(vac1)"], scale="v-sweep")
    assert data["v-sweep"] == pytest.approx([0.0, 0.5, 1.0])
    assert measure.t_cross(data["v-sweep"], data["i(vac1)"], 10e-6) == pytest.approx(0.5 + 0.5 * 8e-6 / (3e-3 - 2e-6))
    with pytest.raises(MeasureError, match="time"):
        measure.read_wrdata(path, ["i(vac1)"])


# conductions: first turn-on, last turn-off and highest gate of each

def conduction_case(pulses, zeros, cycles, bump=None):
    time_gate, v_gate = gate_waveform(pulses, cycles)
    time = np.union1d(time_gate, np.linspace(0, cycles * PERIOD, 20001 * cycles))
    v_gate = np.interp(time, time_gate, v_gate)
    if bump is not None:
        centre, height = bump
        v_gate = v_gate + height * np.exp(-(((time - centre) / 2e-9) ** 2))
    return time, v_gate, np.full_like(time, 1.6), switch_current(time, zeros)


def test_conduction_takes_the_last_turn_off_and_the_first_turn_on():
    zeros = [k * PERIOD + 300e-9 for k in range(4)]
    pulses = []
    for zero in zeros:
        # a bounce 120 ns before the zero, then the real turn-off 4 ns late
        pulses += [(zero - 150e-9, zero - 120e-9), (zero - 110e-9, zero + 4e-9 - 0.25e-9)]
    time, v_gate, vrec, current = conduction_case(pulses, zeros, 4)
    found = measure.conductions(time, v_gate, vrec, current, PERIOD / 2, PERIOD, 4 * PERIOD)
    assert [item.zero for item in found] == pytest.approx(zeros[1:], abs=20e-12)
    assert [item.lateness for item in found] == pytest.approx([4e-9] * 3, abs=20e-12)
    assert [item.turn_on for item in found] == pytest.approx([zero - 149.75e-9 for zero in zeros[1:]], abs=20e-12)
    assert [item.gate_high for item in found] == pytest.approx([1.6] * 3)


def test_conduction_lateness_keeps_its_sign():
    zeros = [300e-9, PERIOD + 300e-9]
    pulses = [(150e-9, 300e-9 - 6e-9 - 0.25e-9), (PERIOD + 150e-9, PERIOD + 300e-9 + 2e-9 - 0.25e-9)]
    time, v_gate, vrec, current = conduction_case(pulses, zeros, 2)
    found = measure.conductions(time, v_gate, vrec, current, PERIOD / 2, 0.0, 2 * PERIOD)
    assert [item.lateness for item in found] == pytest.approx([-6e-9, 2e-9], abs=20e-12)


def test_conduction_gate_high_is_the_highest_level_while_on():
    zeros = [300e-9]
    time, v_gate, vrec, current = conduction_case([(150e-9, 303e-9)], zeros, 1, bump=(200e-9, 1.0))
    (found,) = measure.conductions(time, v_gate, vrec, current, PERIOD / 2, 0.0, PERIOD)
    assert found.gate_high == pytest.approx(1.0, abs=1e-3)

    # a bump outside the conduction does not count, so the highest level is the half swing at its edges
    time, v_gate, vrec, current = conduction_case([(150e-9, 303e-9)], zeros, 1, bump=(100e-9, 0.3))
    (found,) = measure.conductions(time, v_gate, vrec, current, PERIOD / 2, 0.0, PERIOD)
    assert found.gate_high == pytest.approx(0.8, abs=1e-3)


def test_conduction_skips_ringing_before_its_turn_on():
    # the other switch opens late and the current rings through zero 40 ns before this switch closes
    zeros = [300e-9, PERIOD + 300e-9]
    pulses = [(zero - 150e-9, zero + 7e-9 - 0.25e-9) for zero in zeros]
    time, v_gate, vrec, current = conduction_case(pulses, zeros, 2)
    ring = (time > PERIOD + 120e-9) & (time < PERIOD + 150e-9)
    current[ring] = 0.4e-3 * np.sin(math.pi * (time[ring] - PERIOD - 120e-9) / 20e-9)
    found = measure.conductions(time, v_gate, vrec, current, PERIOD / 2, 0.0, 2 * PERIOD)
    assert [item.zero for item in found] == pytest.approx(zeros, abs=20e-12)
    assert [item.lateness for item in found] == pytest.approx([7e-9, 7e-9], abs=20e-12)


def test_conduction_with_its_gate_low_too_long_fails():
    # the switch closed more than half a period before the zero of its current
    zeros = [PERIOD + 300e-9]
    time, v_gate, vrec, current = conduction_case([(50e-9, PERIOD + 303e-9)], zeros, 2)
    with pytest.raises(MeasureError, match="gate low"):
        measure.conductions(time, v_gate, vrec, current, PERIOD / 2, 0.0, 2 * PERIOD)


def test_conduction_skips_a_cycle_without_a_turn_off():
    zeros = [k * PERIOD + 300e-9 for k in range(3)]
    pulses = [(zeros[0] - 150e-9, zeros[0] + 1e-9), (zeros[2] - 150e-9, zeros[2] + 3e-9)]
    time, v_gate, vrec, current = conduction_case(pulses, zeros, 3)
    found = measure.conductions(time, v_gate, vrec, current, PERIOD / 2, 0.0, 3 * PERIOD)
    assert [item.zero for item in found] == pytest.approx([zeros[0], zeros[2]], abs=20e-12)


def test_conduction_without_any_turn_off_or_with_a_garbled_gate_fails():
    zeros = [300e-9]
    time, v_gate, vrec, current = conduction_case([], zeros, 1)
    with pytest.raises(MeasureError):
        measure.conductions(time, v_gate, vrec, current, PERIOD / 2, 0.0, PERIOD)
    time, v_gate, vrec, current = conduction_case([(150e-9, 303e-9)], zeros, 1)
    v_gate[50] = np.nan
    with pytest.raises(MeasureError):
        measure.conductions(time, v_gate, vrec, current, PERIOD / 2, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        measure.conductions(time, v_gate[:-1], vrec, current, PERIOD / 2, 0.0, PERIOD)
