import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import converter
import frame
import spice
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


def decide(values, runs, error):
    return [1.8 if trim.true_step(values, kind, delta, VREF) + error < 0 else 0.0
            for kind, delta in runs]


BOTH = dict.fromkeys(trim.PASSES, 0.0)


def test_pass_offset_finds_a_known_error():
    values = couplings()
    runs = trim.comparisons(VREF, BOTH)
    error = 0.4e-3
    lsb_step = trim.coarse_step_lsb() * VREF / 32 * 0.03
    for kind in trim.PASSES:
        found = trim.pass_offset(values, runs, decide(values, runs, error), kind, 1.8, VREF)
        assert found == pytest.approx(error, abs=lsb_step)


def test_pass_offset_rejects_a_stuck_comparator():
    runs = trim.comparisons(VREF, BOTH)
    with pytest.raises(ValueError):
        trim.pass_offset(couplings(), runs, [0.0] * len(runs), "first", 1.8, VREF)


def test_staircase_spans_and_steps():
    coarse = trim.staircase()
    assert len(coarse) == trim.COARSE_STEPS
    assert coarse[0] * 32 == pytest.approx(-trim.SPAN_LSB)
    assert coarse[-1] * 32 == pytest.approx(trim.SPAN_LSB)
    assert trim.coarse_step_lsb() == pytest.approx(1 / 3)
    fine = trim.fine_comparisons(VREF, {"first": 0.01})
    assert [kind for kind, _ in fine] == ["warmup"] + ["first"] * trim.FINE_STEPS
    levels = [delta / VREF for _, delta in fine[1:]]
    assert levels[0] == pytest.approx(0.01 - 1 / 96)
    assert levels[-1] == pytest.approx(0.01 + 1 / 96)


def test_trip_level_in_each_pass():
    # c5 heavy by 0.5 lsb of the lower group: the first pass balances with the lower
    # group driven up, the exchanged pass with it driven down, each pass moved by the error
    values = couplings(c5=0.03 * (1 + 0.5 / 32))
    runs = trim.comparisons(VREF, BOTH)
    found = {kind: trim.trip_level(values, runs, decide(values, runs, 0.0), kind, 1.8, VREF) * 32
             for kind in trim.PASSES}
    assert found["first"] == pytest.approx(0.5, abs=trim.coarse_step_lsb() / 2)
    assert found["second"] == pytest.approx(0.5, abs=trim.coarse_step_lsb() / 2)
    # an error moves the two passes' trips apart by twice its size, in its own sign
    for error_lsb in (0.5, -0.5):
        error = error_lsb * VREF / 1024
        moved = {kind: trim.trip_level(values, runs, decide(values, runs, error), kind, 1.8, VREF)
                 * 32 for kind in trim.PASSES}
        apart = 2 * error / (0.03 * VREF) * 32
        assert moved["second"] - moved["first"] == pytest.approx(apart, abs=trim.coarse_step_lsb())
        assert (moved["second"] - moved["first"]) * error_lsb > 0


def test_fine_stage_resolves_a_known_error():
    values = couplings()
    coarse = trim.comparisons(VREF, BOTH)
    for error in (0.13e-3, -0.21e-3):
        decisions = decide(values, coarse, error)
        trips = {kind: trim.trip_level(values, coarse, decisions, kind, 1.8, VREF)
                 for kind in trim.PASSES}
        fine = trim.fine_comparisons(VREF, trips)
        fine_step = 2 * trim.coarse_step_lsb() / (trim.FINE_STEPS - 1) * VREF / 32 * 0.03
        for kind in trim.PASSES:
            found = trim.pass_offset(values, fine, decide(values, fine, error), kind, 1.8, VREF)
            assert found == pytest.approx(error, abs=fine_step / 2 + 1e-12)


SETTINGS = {"corner": "tt", "seed": "1", "header": "h", "netlist": "n", "vdd": 1.8, "vref": VREF}


def edge_times(deck_text, source):
    """Instants (ns) at which a bench source starts to move, from its pwl points."""
    line = next(line for line in deck_text.splitlines() if line.startswith(source + " "))
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    points = [(float(values[i][:-1]), float(values[i + 1])) for i in range(0, len(values), 2)]
    return [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v1 != v0]


def test_deck_runs_each_comparison_over_five_cycles():
    text = trim.deck(SETTINGS, [("first", 0.0), ("second", 0.0)])
    period, base = trim.PERIOD_NS, 50.0
    assert edge_times(text, "vsource_rst") == [base + period / 2, base + 5 * period,
                                               base + 5.5 * period]
    assert edge_times(text, "vsource_az") == [base + 2 * period, base + 5 * period,
                                              base + 7 * period]
    assert edge_times(text, "vsource_clk_cmp") == [base + 4.5 * period, base + 5 * period,
                                                   base + 9.5 * period]
    assert edge_times(text, "vsource_cal") == []
    # c5 rises into configuration a of the first pass and stays low into that of the second
    assert edge_times(text, "vplate_b5") == [base, base + 3 * period, base + 8 * period]


def test_comparison_noise_known_answer():
    # 0.5 mV amplifying in each phase, 0.2 mV stored, gain 10, kT/C of 20 pF at 300 K
    noise = trim.comparison_noise(0.5e-3, 0.2e-3, 10.0, 20e-12, 300.0)
    assert noise == pytest.approx(74.88e-6, rel=1e-3)
    with pytest.raises(ValueError):
        trim.comparison_noise(0.5e-3, 0.2e-3, 0.0, 20e-12, 300.0)


def test_noise_deck_ties_az_and_cal_to_rails():
    instances = {line.split()[0]: line.split() for line in trim.noise_deck(SETTINGS).splitlines()
                 if line.startswith("xnoise_") and line.endswith(" preamp")}
    assert [instances[f"xnoise_{name}"][4:6] for name in
            ("calibration_open", "calibration_closed", "conversion_open", "conversion_closed")] == \
        [["0", "vdd"], ["vdd", "vdd"], ["0", "0"], ["vdd", "0"]]
    assert instances["xnoise_sample"][3:6] == ["vdd", "0", "0"]


def echoed_figures(runs):
    lines = [f"coupling {net} 0.001" for net in trim.COUPLED]
    lines += [f"decision {index} 1.8" for index in range(runs)]
    for mode in trim.CAL_NODE:
        lines += [f"{mode}_gain 10.5", f"{mode}_output_noise 6e-4", f"{mode}_stored_noise 3e-4"]
    return lines + ["top_capacitance 2.2e-11", "held_noise 3e-5"]


def test_parse_reads_both_noise_modes():
    _, decisions, measured = trim.parse("\n".join(echoed_figures(3)), 3)
    assert decisions == [1.8, 1.8, 1.8]
    assert measured["calibration_gain"] == 10.5
    assert measured["conversion_stored_noise"] == 3e-4


def test_parse_rejects_a_missing_or_garbled_figure():
    lines = echoed_figures(3)
    with pytest.raises(spice.SimulationError):
        trim.parse("\n".join(line for line in lines if line != "coupling bh 0.001"), 3)
    with pytest.raises(spice.SimulationError):
        trim.parse("\n".join(line for line in lines if not line.startswith("conversion_output")), 3)
    with pytest.raises(ValueError):
        trim.parse("\n".join(lines).replace("calibration_gain 10.5", "calibration_gain 10,5"), 3)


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


def test_release_on_a_ramp():
    assert converter.release_ns(1.8, 0.0, 0.0) == converter.RELEASE_NS
    assert converter.release_ns(1.8, 20000.0, 1.71) == pytest.approx(19000.0)
    assert converter.release_ns(1.8, 20000.0, 1.5) == pytest.approx(16666.667, abs=0.01)
    with pytest.raises(ValueError):
        converter.release_ns(1.8, 20000.0, 0.0)
    with pytest.raises(ValueError):
        converter.release_ns(1.8, 20000.0, 1.9)


def test_recorded_run_options(monkeypatch):
    for name in ("CUPCAL_CODES", "CUPCAL_DUTY", "CUPCAL_RAMP_US", "CUPCAL_RELEASE_V"):
        monkeypatch.delenv(name, raising=False)
    chosen = converter.options()
    assert chosen["codes"] == converter.CODES and chosen["duty"] == 0.5
    assert chosen["ramp_ns"] == 0.0
    monkeypatch.setenv("CUPCAL_CODES", "0,100,1023")
    monkeypatch.setenv("CUPCAL_RAMP_US", "20")
    assert converter.options()["codes"] == (0, 100, 1023)
    assert converter.options()["ramp_ns"] == pytest.approx(20000.0)
    for name, value in (("CUPCAL_DUTY", "0.6"), ("CUPCAL_CODES", "0,1024"), ("CUPCAL_CODES", "a")):
        monkeypatch.setenv(name, value)
        with pytest.raises(ValueError):
            converter.options()
        monkeypatch.delenv(name)


def test_integration_method(monkeypatch):
    settings = {"vdd": 1.89, "vref": VREF, "corner": "ff_cold", "header": "header.spice",
                "netlist": "cells.spice", "root": "."}
    monkeypatch.delenv("CUPCAL_METHOD", raising=False)
    assert converter.options()["method"] == "trap"
    for method in ("trap", "gear"):
        monkeypatch.setenv("CUPCAL_METHOD", method)
        chosen = converter.options()
        text = converter.deck(settings, "ctrl_cosim.vvp", [(0.0, 0.6)], 1000.0, (100.0, 900.0),
                              method=chosen["method"])
        assert [line for line in text.splitlines() if "method" in line] == [f".options method={method}"]
    for garbled in ("Gear", "euler", ""):
        monkeypatch.setenv("CUPCAL_METHOD", garbled)
        with pytest.raises(ValueError, match=f"'{garbled}'"):
            converter.options()


def test_frame_input_steps_on_each_track_fall():
    points = frame.input_steps([9006.81, 14006.81, 19006.81], [0.003, 1.197])
    assert points == [(0.0, 0.003), (9006.81, 0.003), (9007.81, 1.197),
                      (14006.81, 1.197), (14007.81, 0.003)]
