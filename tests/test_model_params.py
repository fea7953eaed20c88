import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_params

UNITS = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16, 5: 24, 6: 56, 7: 120, 8: 248, 9: 504}
RATIO = 0.9 / 1024


def couplings():
    """An ideal array at 0.9 of the top plate: one LSB is RATIO, a trim unit an eighth of it."""
    values = {f"b{bit}": units * RATIO for bit, units in UNITS.items()}
    values["bd"] = RATIO
    values["bh"] = RATIO / 16
    for bit in range(5, 10):
        for element in range(7):
            values[f"t{bit}_{element}"] = RATIO / 8 * 2 ** element
    return values


OFFSETS = {"first": 0.5e-3, "second": -0.25e-3, "conversion": 1e-3}
NOISE = {"calibration": 50e-6, "conversion": 100e-6}


def test_ideal_array_gives_unit_weights_and_lsb_errors():
    values = model_params.parameters(couplings(), OFFSETS, NOISE, 0.0512, 1.2)
    lsb_volts = RATIO * 1.2
    assert values["weight_9"] == pytest.approx(504.0)
    assert values["weight_0"] == pytest.approx(1.0)
    assert values["dummy_weight"] == pytest.approx(1.0)
    assert values["half_weight"] == pytest.approx(0.0625)
    # trim_weight_n is element n % 7 of C5 + n // 7, as trim[n] in the controller
    assert values["trim_weight_0"] == pytest.approx(0.125)
    assert values["trim_weight_6"] == pytest.approx(8.0)
    assert values["trim_weight_34"] == pytest.approx(8.0)
    assert values["error_first"] == pytest.approx(0.5e-3 / lsb_volts)
    assert values["error_second"] == pytest.approx(-0.25e-3 / lsb_volts)
    assert values["error_conversion"] == pytest.approx(1e-3 / lsb_volts)
    assert values["noise_conversion"] == pytest.approx(2 * values["noise_calibration"])
    assert values["residue"] == pytest.approx(0.0002)


def test_trim_elements_keep_their_capacitor():
    values = couplings()
    values["t7_3"] *= 3
    weights = model_params.parameters(values, OFFSETS, NOISE, 0.0, 1.2)
    assert weights["trim_weight_17"] > 2 * weights["trim_weight_10"]
    assert weights["trim_weight_10"] == pytest.approx(1.0, rel=0.02)


def test_missing_coupling_or_negative_residue_fails():
    values = couplings()
    del values["t9_6"]
    with pytest.raises(ValueError):
        model_params.parameters(values, OFFSETS, NOISE, 0.0, 1.2)
    with pytest.raises(ValueError):
        model_params.parameters(couplings(), OFFSETS, NOISE, -0.01, 1.2)
    values = couplings()
    del values["bh"]
    with pytest.raises(ValueError):
        model_params.parameters(values, OFFSETS, NOISE, 0.0, 1.2)


def test_written_file_holds_one_name_and_value_a_line(tmp_path):
    path = tmp_path / "params.txt"
    model_params.write(model_params.parameters(couplings(), OFFSETS, NOISE, 0.0, 1.2), path)
    lines = path.read_text().splitlines()
    assert len(lines) == 10 + 1 + 1 + 35 + 6
    assert all(len(line.split()) == 2 for line in lines)
