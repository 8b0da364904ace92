from pathlib import Path

from notrect import results

RUN = Path(__file__).parent / "cases" / "prediction_run"


def test_prediction_lists_the_cases_outside_the_fixed_bound():
    text = results.prediction_table(RUN)
    # tt A +0.50, B +1.50; slow_cold A -0.90, B +0.95; fast_hot A -1.50, B +0.80
    assert "within 1 ns" in text
    assert "6 of 10 cases were measured, and 4 of them lie within that bound." in text
    assert "Outside it: tt B (+1.50 ns), fast_hot A (-1.50 ns)." in text
    assert "     - +0.50" in text and "     - -0.90" in text


def test_prediction_bound_does_not_follow_the_largest_difference():
    text = results.prediction_table(RUN)
    assert "1.50 ns in" not in text
    assert text.count("not measured") == 4
