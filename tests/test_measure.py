import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure

UNIT_BITS = [1, 2, 4, 8, 16, 24, 56, 120, 248, 504]
TRIM_UNIT = 0.125


def ideal_array(trim_unit=TRIM_UNIT, reverse=None):
    couplings = {f"b{bit}": float(units) for bit, units in enumerate(UNIT_BITS)}
    couplings["bd"] = 1.0
    for bit in measure.CALIBRATED:
        for element in range(measure.TRIM_BITS):
            order = measure.TRIM_BITS - 1 - element if bit == reverse else element
            couplings[f"t{bit}_{element}"] = trim_unit * 2 ** order
    return measure.Array(couplings)


def mid_words():
    return {bit: measure.MID_WORD for bit in measure.CALIBRATED}


def test_ideal_code_known_answers():
    lsb = 1.2 / 1024
    assert measure.ideal_code(51.5 * lsb, 1.2) == 51
    assert measure.ideal_code(0.6, 1.2) == 512
    assert measure.ideal_code(0.6, 0.6) == 1023
    assert measure.ideal_code(-0.1, 1.2) == 0
    assert measure.ideal_code(1.3, 1.2) == 1023


def test_ideal_code_needs_a_reference():
    with pytest.raises(ValueError):
        measure.ideal_code(0.5, 0.0)


def test_worst_code_error_in_both_orders():
    assert measure.worst_code_error([100, 200], [101, 205]) == 5
    assert measure.worst_code_error([200, 100], [205, 101]) == 5
    assert measure.worst_code_error([100, 200], [98, 200]) == 2


def test_worst_code_error_rejects_missing_codes():
    with pytest.raises(ValueError):
        measure.worst_code_error([], [])
    with pytest.raises(ValueError):
        measure.worst_code_error([1, 2, 3], [1, 2, 3, 4])


def test_controller_events():
    text = "\n".join([
        "event trim 61 62 63 64 65 71663.000",
        "event sample 72913.000",
        "event track_fall 73069.250",
        "other line",
        "event code 51 76975.500",
        "event code 358 81975.500",
    ])
    events = measure.controller_events(text)
    assert events["trim"] == [61, 62, 63, 64, 65]
    assert events["sample"] == [72913.0]
    assert events["track_fall"] == [73069.25]
    assert events["code"] == [(51, 76975.5), (358, 81975.5)]


def test_controller_events_garbled():
    with pytest.raises(ValueError):
        measure.controller_events("event code 51")
    with pytest.raises(ValueError):
        measure.controller_events("event trim 1 2 3 71663.000")
    with pytest.raises(ValueError):
        measure.controller_events("event track_fall")
    with pytest.raises(ValueError):
        measure.controller_events("event track_rise 73069.250")


def test_balanced_array():
    array = ideal_array()
    assert array.lsb == pytest.approx(1.0)
    assert measure.msb_error_lsb(array, mid_words()) == pytest.approx(0.0)
    assert measure.step_lsb(array) == pytest.approx(0.125)
    assert measure.range_lsb(array, mid_words()) == pytest.approx(63 * 0.125)


def test_msb_error_sign_and_size():
    words = mid_words()
    words[9] = 66
    assert measure.msb_error_lsb(ideal_array(), words) == pytest.approx(0.25)
    words[9] = 62
    assert measure.msb_error_lsb(ideal_array(), words) == pytest.approx(0.25)
    words[9] = 64
    words[5] = 60
    assert measure.msb_error_lsb(ideal_array(), words) == pytest.approx(0.5)


def test_range_takes_the_lesser_side():
    words = mid_words()
    # c5 one LSB heavy: the full word lifts c6 only 6.875 above its lower sum
    words[5] = 72
    assert measure.range_lsb(ideal_array(), words) == pytest.approx(6.875)
    # c5 one LSB light: the zero word leaves c6 only 7 below
    words[5] = 56
    assert measure.range_lsb(ideal_array(), words) == pytest.approx(7.0)


def test_step_catches_a_reversed_array():
    # word 63 to 64 drops 126 units to 1, and the mid-scale lsb shrinks with it
    assert measure.step_lsb(ideal_array(reverse=7)) == pytest.approx(15.625 * 1024 / (1024 - 7.875))
    assert measure.step_lsb(ideal_array(trim_unit=0.25)) == pytest.approx(0.25 * 1024 / 1064)


def test_array_rejects_missing_or_bad_nets():
    couplings = dict(ideal_array().couplings)
    del couplings["t7_3"]
    with pytest.raises(ValueError):
        measure.Array(couplings)
    couplings = dict(ideal_array().couplings)
    couplings["b2"] = -1.0
    with pytest.raises(ValueError):
        measure.Array(couplings)
    with pytest.raises(ValueError):
        measure.msb_error_lsb(ideal_array(), {5: 64, 6: 64})


def test_read_couplings():
    assert measure.read_couplings("b0 1e-3\nbd 2e-3\n") == {"b0": 1e-3, "bd": 2e-3}
    with pytest.raises(ValueError):
        measure.read_couplings("b0 1e-3 extra\n")
    with pytest.raises(ValueError):
        measure.read_couplings("b0 one\n")


def test_trip_offset():
    steps = [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert measure.trip_offset(steps, [1, 1, 0, 0, 0]) == pytest.approx(0.5)
    assert measure.trip_offset(steps, [1, 1, 1, 1, 0]) == pytest.approx(-1.5)


def test_trip_offset_rejects_bad_records():
    steps = [-2.0, -1.0, 0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        measure.trip_offset(steps, [0, 0, 1, 1, 1])
    with pytest.raises(ValueError):
        measure.trip_offset(steps, [1, 0, 1, 0, 0])
    with pytest.raises(ValueError):
        measure.trip_offset(steps, [1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        measure.trip_offset(steps[::-1], [1, 1, 0, 0, 0])
    with pytest.raises(ValueError):
        measure.trip_offset(steps, [1, 1, 0, 0])
