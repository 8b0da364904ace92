import math

import numpy as np
import pytest

from notrect import halfbridge
from notrect.measure import MeasureError

FREQUENCY = 2.1e6
PERIOD = 1 / FREQUENCY
VREC = 1.6


def test_schedule_repeats_the_first_code_for_the_warmup():
    assert halfbridge.schedule([3, 5, 9], 2) == [3, 3, 3, 5, 9]
    assert halfbridge.schedule([7], 0) == [7]


@pytest.mark.parametrize("codes, warmup", [([], 2), ([16], 1), ([-1, 3], 1), ([2], -1)])
def test_schedule_rejects_bad_codes(codes, warmup):
    with pytest.raises(ValueError):
        halfbridge.schedule(codes, warmup)


def parse(pwl):
    values = [float(item) for item in pwl.split()]
    return list(zip(values[0::2], values[1::2]))


def test_bit_pwl_switches_each_half_while_its_terminal_is_low():
    cycles = [0, 0, 1, 1, 2]
    a = parse(halfbridge.bit_pwl(cycles, 0, 1.6, PERIOD, "a", edge=1e-9))
    b = parse(halfbridge.bit_pwl(cycles, 0, 1.6, PERIOD, "b", edge=1e-9))
    assert a[0] == (0.0, 0.0)
    assert a[1] == pytest.approx((1.75 * PERIOD, 0.0))
    assert a[2] == pytest.approx((1.75 * PERIOD + 1e-9, 1.6))
    assert a[3] == pytest.approx((3.75 * PERIOD, 1.6))
    assert a[4] == pytest.approx((3.75 * PERIOD + 1e-9, 0.0))
    assert b[1] == pytest.approx((2.25 * PERIOD, 0.0))
    assert b[3] == pytest.approx((4.25 * PERIOD, 1.6))


def test_bit_pwl_follows_each_bit():
    cycles = [5, 10]
    high_bits = [bit for bit in range(4) if parse(halfbridge.bit_pwl(cycles, bit, 1.0, PERIOD, "a"))[0][1] > 0]
    assert high_bits == [0, 2]
    final = [parse(halfbridge.bit_pwl(cycles, bit, 1.0, PERIOD, "a"))[-1][1] for bit in range(4)]
    assert final == [0.0, 1.0, 0.0, 1.0]


def test_active_window_runs_to_the_next_code_change():
    assert halfbridge.active_window(3, PERIOD, "a") == pytest.approx((3 * PERIOD, 3.75 * PERIOD))
    assert halfbridge.active_window(3, PERIOD, "b") == pytest.approx((3.5 * PERIOD, 4.25 * PERIOD))


def lobe(time, t_end):
    # a half-sine conduction lobe of 1 mA that ends at t_end, then a small reverse current
    start = t_end - PERIOD / 2
    phase = (time - start) / (PERIOD / 2) * math.pi
    current = np.where((time > start) & (time < t_end), 1e-3 * np.sin(phase), 0.0)
    return np.where(time >= t_end, -20e-6 * np.minimum((time - t_end) / 10e-9, 1.0), current)


def gate(time, edges):
    # gate at VREC with the switch off, at 0 between each (on, off) pair
    value = np.full_like(time, VREC)
    for on, off in edges:
        value[(time > on) & (time < off)] = 0.0
    return value


def test_lateness_is_measured_from_the_lobe_end_for_a_late_turn_off():
    time = np.linspace(0, PERIOD, 20001)
    t_end = 0.6 * PERIOD
    current = lobe(time, t_end)
    first, last = halfbridge.lateness(time, gate(time, [(0.2 * PERIOD, t_end + 8e-9)]), VREC, current, 0, PERIOD)
    assert first == pytest.approx(8e-9, abs=0.1e-9)
    assert last == pytest.approx(8e-9, abs=0.1e-9)


def test_lateness_gives_first_and_last_turn_off_of_a_chattering_switch():
    time = np.linspace(0, PERIOD, 20001)
    t_end = 0.6 * PERIOD
    current = lobe(time, t_end)
    edges = [(0.2 * PERIOD, t_end - 30e-9), (t_end - 25e-9, t_end - 12e-9), (t_end - 9e-9, t_end + 3e-9)]
    first, last = halfbridge.lateness(time, gate(time, edges), VREC, current, 0, PERIOD)
    assert first == pytest.approx(-30e-9, abs=0.1e-9)
    assert last == pytest.approx(3e-9, abs=0.1e-9)


def test_lateness_fails_without_a_turn_off():
    time = np.linspace(0, PERIOD, 2001)
    with pytest.raises(MeasureError):
        halfbridge.lateness(time, np.full_like(time, VREC), VREC, lobe(time, 0.6 * PERIOD), 0, PERIOD)


def test_lateness_fails_on_a_garbled_waveform():
    time = np.linspace(0, PERIOD, 2001)
    current = lobe(time, 0.6 * PERIOD)
    current[100] = np.nan
    with pytest.raises(MeasureError):
        halfbridge.lateness(time, gate(time, [(0.2 * PERIOD, 0.62 * PERIOD)]), VREC, current, 0, PERIOD)


def test_turn_on_delay_from_terminal_crossing_to_gate_fall():
    time = np.linspace(0, 100e-9, 100001)
    terminal = VREC + 50e6 * (time - 40e-9)
    value = gate(time, [(43e-9, 90e-9)])
    assert halfbridge.turn_on_delay(time, terminal, VREC, value, 0, 100e-9) == pytest.approx(3e-9, abs=0.01e-9)
    early = gate(time, [(38.5e-9, 90e-9)])
    assert halfbridge.turn_on_delay(time, terminal, VREC, early, 0, 100e-9) == pytest.approx(-1.5e-9, abs=0.01e-9)


def test_turn_on_delay_fails_without_a_turn_on():
    time = np.linspace(0, 100e-9, 1001)
    terminal = VREC + 50e6 * (time - 40e-9)
    with pytest.raises(MeasureError):
        halfbridge.turn_on_delay(time, terminal, VREC, np.full_like(time, VREC), 0, 100e-9)


def numeric_limit(vpk, vrec, fraction=0.02):
    # forward charge and slope of the excess voltage, integrated over a fine grid
    omega = 2 * math.pi * FREQUENCY
    time = np.linspace(0, PERIOD / 2, 200001)
    excess = np.clip(vpk * np.sin(omega * time) - vrec, 0, None)
    charge = float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time)))
    t_zero = (math.pi - math.asin(vrec / vpk)) / omega
    slope = vpk * omega * abs(math.cos(omega * t_zero))
    return math.sqrt(2 * fraction * charge / slope)


@pytest.mark.parametrize("vpk, vrec", [(4.2, 1.64), (3.78, 1.48), (4.62, 1.8), (4.2, 3.0)])
def test_lateness_limit_against_a_numeric_lobe(vpk, vrec):
    expected = numeric_limit(vpk, vrec)
    assert halfbridge.lateness_limit(vpk, vrec, FREQUENCY) == pytest.approx(expected, rel=1e-3)


def test_lateness_limit_known_value_and_scaling():
    # about 15 ns at the typical drive, and a quarter of the charge gives half the lateness
    assert halfbridge.lateness_limit(4.2, 1.64, FREQUENCY) == pytest.approx(15.2e-9, abs=0.1e-9)
    assert halfbridge.lateness_limit(4.2, 1.64, FREQUENCY, fraction=0.005) == pytest.approx(7.6e-9, abs=0.05e-9)


@pytest.mark.parametrize("vpk, vrec", [(4.2, 4.2), (4.2, -0.1), (0.0, 1.0), (float("nan"), 1.0)])
def test_lateness_limit_rejects_impossible_drive(vpk, vrec):
    with pytest.raises(MeasureError):
        halfbridge.lateness_limit(vpk, vrec, FREQUENCY)


def falling_gate(time, t_fall, fall=0.3e-9):
    # gate at VREC that falls to vss in fall seconds from t_fall
    return np.clip(VREC * (1 - (time - t_fall) / fall), 0.0, VREC)


def test_gate_margin_of_a_clean_turn_on_is_vrec_less_threshold():
    time = np.linspace(0, 100e-9, 100001)
    value = falling_gate(time, 40e-9)
    assert halfbridge.gate_margin(time, value, VREC, 0.7, 0, 100e-9, 10e-9) == pytest.approx(VREC - 0.7, abs=1e-3)
    assert halfbridge.gate_margin(time, value, VREC, 0.5, 0, 100e-9, 10e-9) == pytest.approx(VREC - 0.5, abs=1e-3)


def test_gate_margin_takes_the_highest_rise_within_the_window():
    time = np.linspace(0, 100e-9, 100001)
    # a bounce to 1.1 V 4 ns into conduction, and a higher one after the 10 ns window
    value = falling_gate(time, 40e-9) + 1.1 * np.exp(-(((time - 44e-9) / 0.5e-9) ** 2))
    value = value + 1.4 * np.exp(-(((time - 60e-9) / 0.5e-9) ** 2))
    assert halfbridge.gate_margin(time, value, VREC, 0.7, 0, 100e-9, 10e-9) == pytest.approx(VREC - 0.7 - 1.1, abs=2e-3)
    assert halfbridge.gate_margin(time, value, VREC, 0.7, 0, 100e-9, 25e-9) == pytest.approx(VREC - 0.7 - 1.4, abs=2e-3)


def test_gate_margin_leaves_out_a_slow_fall():
    time = np.linspace(0, 100e-9, 100001)
    slow = falling_gate(time, 40e-9, fall=3e-9)
    assert halfbridge.gate_margin(time, slow, VREC, 0.7, 0, 100e-9, 10e-9) == pytest.approx(VREC - 0.7, abs=1e-3)


def test_gate_margin_fails_without_conduction_or_a_whole_window():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        halfbridge.gate_margin(time, np.full_like(time, VREC), VREC, 0.7, 0, 100e-9, 10e-9)
    with pytest.raises(MeasureError):
        halfbridge.gate_margin(time, falling_gate(time, 95e-9), VREC, 0.7, 0, 100e-9, 10e-9)
    garbled = falling_gate(time, 40e-9)
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        halfbridge.gate_margin(time, garbled, VREC, 0.7, 0, 100e-9, 10e-9)


def test_switch_threshold_from_a_falling_current():
    # current falls one decade each 80 mV from 1 mA at the gate at vss
    v_gate = np.arange(0, VREC + 1e-9, 0.002)
    current = 1e-3 * 10 ** (-v_gate / 0.08)
    # 10 uA is two decades down, at 0.16 V, so 1.44 V below VREC
    assert halfbridge.switch_threshold(v_gate, current, VREC, 10e-6) == pytest.approx(VREC - 0.16, abs=1e-3)
    assert halfbridge.switch_threshold(v_gate, current, VREC, 1e-6) == pytest.approx(VREC - 0.24, abs=1e-3)


def test_switch_threshold_fails_when_the_current_never_falls_through():
    v_gate = np.arange(0, VREC, 0.01)
    with pytest.raises(MeasureError):
        halfbridge.switch_threshold(v_gate, np.full_like(v_gate, 1e-3), VREC, 10e-6)
    current = np.full_like(v_gate, 1e-3)
    current[5] = np.nan
    with pytest.raises(MeasureError):
        halfbridge.switch_threshold(v_gate, current, VREC, 10e-6)


def test_moves_are_corner_less_trim_with_their_sign():
    trim = {("a", 0): 30.0, ("b", 0): 32.0, ("a", 13): 4.0, ("b", 13): 6.0}
    corner = {("a", 0): 31.5, ("b", 0): 29.0, ("a", 13): 4.5, ("b", 13): 6.0}
    moved = halfbridge.moves(trim, corner, (0, 13))
    assert moved == {("a", 0): 1.5, ("b", 0): -3.0, ("a", 13): 0.5, ("b", 13): 0.0}
    assert max(moved.values()) == 1.5 and min(moved.values()) == -3.0

    # swapped conditions swap the signs and the two extremes
    back = halfbridge.moves(corner, trim, (0, 13))
    assert max(back.values()) == 3.0 and min(back.values()) == -1.5


def test_moves_fail_on_a_missing_code():
    with pytest.raises(MeasureError):
        halfbridge.moves({("a", 0): 1.0, ("b", 0): 1.0}, {("a", 0): 1.0, ("b", 0): 1.0}, (0, 13))
