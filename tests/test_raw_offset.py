import math

import numpy as np
import pytest

from narrow_null.raw_offset import RawOffsetError, raw_offset


def frozen(offset, gain=10.0, signal=0.05):
    return gain * (signal + offset), gain * (signal - offset)


def test_known_offset_in_both_signs():
    for offset in (1.25e-3, -1.25e-3):
        phase_a, phase_b = frozen(offset)
        assert raw_offset({"A": phase_a, "B": phase_b}) == pytest.approx(offset, rel=1e-9)
    # 1.25 mV raw: A reads 25 mV above B at the output
    assert raw_offset({"A": 0.5125, "B": 0.4875}) == pytest.approx(1.25e-3, rel=1e-9)
    assert raw_offset({"A": 0.4875, "B": 0.5125}) == pytest.approx(-1.25e-3, rel=1e-9)


def test_phases_in_either_order():
    phase_a, phase_b = frozen(37e-6)
    answers = [
        raw_offset({"A": phase_a, "B": phase_b}),
        raw_offset({"B": phase_b, "A": phase_a}),
        raw_offset([("a", phase_a), ("b", phase_b)]),
        raw_offset([("b", phase_b), ("a", phase_a)]),
        raw_offset((("B", np.float64(phase_b)), ("A", np.float64(phase_a)))),
    ]
    for answer in answers:
        assert answer == pytest.approx(37e-6, rel=1e-9)


def test_gain_other_than_ten():
    phase_a, phase_b = frozen(-0.4e-3, gain=4.0)
    assert raw_offset({"A": phase_a, "B": phase_b}, gain=4.0) == pytest.approx(-0.4e-3, rel=1e-9)
    # the same outputs read with the default gain of 10
    assert raw_offset({"A": phase_a, "B": phase_b}) == pytest.approx(-0.16e-3, rel=1e-9)
    for gain in (0, -10, math.nan, "10"):
        with pytest.raises(RawOffsetError, match="gain"):
            raw_offset({"A": phase_a, "B": phase_b}, gain=gain)


def test_missing_reading():
    with pytest.raises(RawOffsetError, match="no reading for phase B"):
        raw_offset({"A": 0.5})
    with pytest.raises(RawOffsetError, match="no reading for phase A"):
        raw_offset([("B", 0.5)])
    with pytest.raises(RawOffsetError, match="A or B"):
        raw_offset({})


def test_unknown_phase():
    for name in ("C", "AB", "", 1, None):
        with pytest.raises(RawOffsetError, match="unknown phase"):
            raw_offset({"A": 0.5, "B": 0.49, name: 0.5})


def test_reading_given_twice():
    with pytest.raises(RawOffsetError, match="phase A is given twice"):
        raw_offset([("A", 0.5), ("B", 0.49), ("A", 0.51)])
    with pytest.raises(RawOffsetError, match="phase B is given twice"):
        raw_offset({"A": 0.5, "B": 0.49, "b": 0.49})


def test_value_that_is_not_finite():
    for value in (math.nan, math.inf, -math.inf, np.nan, None, "0.5", True, [0.5]):
        with pytest.raises(RawOffsetError, match="phase B output"):
            raw_offset({"A": 0.5, "B": value})
        with pytest.raises(RawOffsetError, match="phase A output"):
            raw_offset([("A", value), ("B", 0.5)])


def test_readings_that_are_not_pairs():
    for readings in ("A=0.5", [("A", 0.5, "V"), ("B", 0.49)], [0.5, 0.49], None):
        with pytest.raises(RawOffsetError, match="pair|mapping"):
            raw_offset(readings)
