import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spice


def test_figures_known_answers():
    text = "idd_analog_ua = 41.5\nnot a figure\nvalue = -2.5e-3\nidd_analog_ua = 42\n"
    assert spice.figures(text) == {"idd_analog_ua": 42.0, "value": -2.5e-3}


def test_figures_skip_garbled_lines():
    assert spice.figures("gain = twelve\n= 3\ncode_1 = 5 LSB\n") == {}


def write_deck(folder, body):
    path = os.path.join(folder, "deck.cir")
    with open(path, "w") as handle:
        handle.write("test deck\n" + body + "\n.end\n")
    return path


def test_run_returns_the_output(tmp_path):
    deck = write_deck(str(tmp_path), "v1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n"
                      ".control\nop\nlet half = v(b)\necho \"divider $&half\"\n.endc")
    text = spice.run(deck, str(tmp_path / "deck.log"), timeout=60)
    line = next(line for line in text.splitlines() if line.startswith("divider"))
    assert float(line.split()[1]) == pytest.approx(0.75)


def test_run_fails_on_an_error(tmp_path):
    deck = write_deck(str(tmp_path), "v1 a 0 1\nr1 a 0 1k\nx1 a 0 missing_cell\n.control\nop\n.endc")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, str(tmp_path / "deck.log"), timeout=60)


def test_environment_needs_every_setting(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP"):
        monkeypatch.setenv("SIGNOFF_" + name, "1.8")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(spice.SimulationError):
        spice.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    assert spice.environment()["vdd"] == 1.8


def test_cpu_seconds_of_this_process():
    spent = spice.cpu_seconds(os.getpid())
    sum(range(2000000))
    assert spice.cpu_seconds(os.getpid()) > spent >= 0


def test_run_stops_a_stalled_job(tmp_path):
    deck = write_deck(str(tmp_path), "")
    with pytest.raises(spice.Stalled):
        spice.run(deck, str(tmp_path / "deck.log"), timeout=60, stall=10,
                  program=("sh", "-c", "sleep 30", "sleeper"))


def test_run_times_out_a_busy_job(tmp_path):
    deck = write_deck(str(tmp_path), "")
    with pytest.raises(spice.SimulationError) as caught:
        spice.run(deck, str(tmp_path / "deck.log"), timeout=6, stall=30,
                  program=("sh", "-c", "while :; do :; done", "spinner"))
    assert not isinstance(caught.value, spice.Stalled)
