import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import converter
import trim

VREF = 1.2


def couplings(c5=0.03, lower=0.03):
    values = {net: 0.001 for net in trim.BITS + trim.TRIMS}
    values["b5"], values["t5_6"] = c5 * 0.75, c5 * 0.25
    for net in trim.LOWER:
        values[net] = lower / len(trim.LOWER)
    return values


def test_true_step_sign_in_each_pass():
    # first pass: c5 falls and the lower group rises, so a heavy c5 pulls the top down
    assert trim.true_step(couplings(c5=0.031), "first", 0.0, VREF) == pytest.approx(-0.0012)
    # the exchanged pass sees the same imbalance with the opposite sign
    assert trim.true_step(couplings(c5=0.031), "second", 0.0, VREF) == pytest.approx(0.0012)
    # overdrive of the lower group adds its share in both passes' direction of travel
    assert trim.true_step(couplings(), "first", 0.1, VREF) == pytest.approx(0.003)
    assert trim.true_step(couplings(), "second", 0.1, VREF) == pytest.approx(-0.003)


def test_pass_offset_finds_a_known_error():
    values = couplings()
    runs = trim.comparisons(VREF)
    error = 0.4e-3
    decisions = [1.8 if trim.true_step(values, kind, delta, VREF) + error < 0 else 0.0
                 for kind, delta in runs]
    lsb_step = 2 * trim.SPAN_LSB / (trim.STEPS - 1) * VREF / 32 * 0.03
    for kind in ("first", "second"):
        found = trim.pass_offset(values, runs, decisions, kind, 1.8, VREF)
        assert found == pytest.approx(error, abs=lsb_step)


def test_pass_offset_rejects_a_stuck_comparator():
    runs = trim.comparisons(VREF)
    with pytest.raises(ValueError):
        trim.pass_offset(couplings(), runs, [0.0] * len(runs), "first", 1.8, VREF)


def test_input_schedule_holds_each_level_over_its_sample():
    samples = [72913.0, 77913.0, 82913.0, 87913.0]
    levels, points = converter.input_schedule(samples, VREF)
    assert levels[0] == pytest.approx(51.5 * VREF / 1024)
    assert levels[3] == pytest.approx(972.5 * VREF / 1024)

    def level_at(instant):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= instant <= t1:
                return v0 + (v1 - v0) * (instant - t0) / (t1 - t0) if t1 > t0 else v1
        return points[-1][1]

    for sample, level in zip(samples, levels):
        for offset in (-1250.0, 0.0, 5.0):
            assert level_at(sample + offset) == pytest.approx(level)
