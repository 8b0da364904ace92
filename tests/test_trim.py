import math

import numpy as np
import pytest

from notrect import trim


def ripple(seed=11):
    # deterministic reading noise, well below the tolerance
    rng = np.random.default_rng(seed)
    return rng.uniform(-0.05e-3, 0.05e-3, size=(16, 16))


def surface(optimum_a, optimum_b, width_a=1, width_b=1, late_slope=1.5e-3, early_slope=0.6e-3, seed=11):
    noise = ripple(seed)

    def loss(code, optimum, width):
        if code < optimum:
            return late_slope * (optimum - code)
        return early_slope * max(0, code - (optimum + width - 1))

    def read(code_a, code_b):
        return 1.66 - loss(code_a, optimum_a, width_a) - loss(code_b, optimum_b, width_b) + noise[code_a, code_b]
    return read


class Counted:
    def __init__(self, read):
        self.read = read
        self.calls = []

    def __call__(self, code_a, code_b):
        self.calls.append((code_a, code_b))
        return self.read(code_a, code_b)


@pytest.mark.parametrize("optimum", range(16))
def test_single_optimum_is_found(optimum):
    other = 15 - optimum
    read = Counted(surface(optimum, other))
    result = trim.search(read)
    assert (result.code_a, result.code_b) == (optimum, other)
    assert len(read.calls) <= 16


@pytest.mark.parametrize("optimum_a, optimum_b", [(11, 3), (3, 11), (0, 15), (15, 0), (7, 7)])
def test_both_comparator_orders(optimum_a, optimum_b):
    result = trim.search(surface(optimum_a, optimum_b, late_slope=2e-3, early_slope=2e-3))
    assert (result.code_a, result.code_b) == (optimum_a, optimum_b)


@pytest.mark.parametrize("start, width", [(2, 4), (6, 3), (9, 5), (1, 15), (12, 4)])
def test_flat_top_keeps_latest_code(start, width):
    width = min(width, 16 - start)
    result = trim.search(surface(start, start, width_a=width, width_b=width))
    assert (result.code_a, result.code_b) == (start, start)


def test_gentle_early_side_keeps_latest_code():
    # early codes lose less than the tolerance per step, so several read as equal
    result = trim.search(surface(5, 9, late_slope=1.5e-3, early_slope=0.1e-3))
    assert (result.code_a, result.code_b) == (5, 9)


def test_search_order_and_budget():
    read = Counted(surface(11, 3))
    result = trim.search(read)
    assert len(read.calls) == len(set(read.calls)) <= 16
    assert [(a, b) for a, b, _ in result.evaluations] == read.calls

    # comparator a is searched first with b at code 0, then b with a held
    first_b = next(index for index, (a, b) in enumerate(read.calls) if b != 0)
    assert all(b == 0 for _, b in read.calls[:first_b])
    assert all(a == result.code_a for a, _ in read.calls[first_b:])
    assert sum(1 for _, b in read.calls if b == 0) <= 8
    assert result.best_vrec == max(vrec for _, _, vrec in result.evaluations)
    assert result.best_vrec == pytest.approx(1.66, abs=0.1e-3)


@pytest.mark.parametrize("seed", range(20))
def test_never_more_than_sixteen_readings(seed):
    rng = np.random.default_rng(seed)
    values = 1.6 + 0.01 * rng.random((16, 16))
    read = Counted(lambda a, b: values[a, b])
    result = trim.search(read)
    assert len(read.calls) == len(result.evaluations) <= 16
    assert len(set(read.calls)) == len(read.calls)


def test_smaller_budget_is_kept():
    read = Counted(surface(7, 7))
    trim.search(read, max_evaluations=10)
    assert len(read.calls) <= 10
    with pytest.raises(ValueError):
        trim.search(surface(7, 7), max_evaluations=17)


@pytest.mark.parametrize("later_steps, expected", [(0, (6, 2)), (1, (5, 1)), (2, (4, 0)), (5, (1, 0)), (9, (0, 0))])
def test_later_steps_move_codes_late(later_steps, expected):
    result = trim.search(surface(6, 2), later_steps=later_steps)
    assert (result.code_a, result.code_b) == expected


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_reading_raises(bad):
    def read(code_a, code_b):
        return bad if (code_a, code_b) == (5, 0) else 1.6
    with pytest.raises(ValueError):
        trim.search(read)


def test_noisy_flat_top_finds_its_latest_code():
    # a flat top from code 1 to 5 with noise of 0.1 mV: the walk down from the coarse pass reaches code 1 within
    # the eight readings of comparator A
    microvolts = [-3012.9, 85.1, 27.8, -79.0, -16.2, -6.7, -697.2, -1107.7,
                  -1716.8, -2479.7, -2989.6, -3637.5, -4257.6, -4845.2, -5489.3, -5962.4]
    result = trim.search(lambda code_a, code_b: 1.66 + microvolts[code_a] * 1e-6)
    assert result.code_a == 1


# Trim readings of comparator A with B at code 0 (rectifier testbench, read_vrec at 0.5 ns steps) at ss, 0 C,
# res/cap low, in mV. Codes 4 to 11 lie within 0.6 mV; held at the corner, codes 7 and 8 turn switch A on two or
# three times a cycle and code 5 once. Code 3 is 0.77 mV below code 4.
SS_COLD_RESLOW_A = [1618.525, 1620.665, 1622.481, 1623.739, 1624.506, 1623.955, 1624.520, 1624.122,
                    1624.501, 1624.183, 1624.132, 1624.042, 1623.789, 1623.475, 1623.060, 1622.421]


@pytest.mark.parametrize("seed", range(40))
def test_flat_early_side_keeps_the_late_edge(seed):
    # any scatter of up to 0.3 mV on each reading keeps code 3 or 4, the late edge of the flat top
    scatter = np.random.default_rng(seed).uniform(-0.3e-3, 0.3e-3, 16)
    result = trim.search(lambda code_a, code_b: SS_COLD_RESLOW_A[code_a] * 1e-3 + scatter[code_a])
    assert result.code_a in (3, 4)
