# ===========================================================================
# test_run.py
# Batch ngspice runs and their failures
# ===========================================================================
import time

import pytest

from jiago.checks.prediction import parse_figures
from jiago.spice import run
from jiago.spice.run import SimulationError


def deck(cases, name):
    return (cases / f"run_{name}.sp").read_text()


# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------
def test_divider(cases, tmp_path):
    folder = tmp_path / "divider" / "tt"
    text = run.run(deck(cases, "divider"), folder)
    assert parse_figures(text, ("vout_v", "half_supply_v")) == {"vout_v": 0.9,
                                                                "half_supply_v": 0.9}
    assert (folder / "bench.sp").read_text() == deck(cases, "divider")
    assert (folder / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    assert (folder / "bench.out").read_text() == text


def test_error_screen_skips_figure_lines(cases, tmp_path):
    with pytest.raises(SimulationError) as raised:
        run.run(deck(cases, "error_text"), tmp_path)
    message = str(raised.value)
    assert "reference error in bias line" in message
    assert "error_mv" not in message


@pytest.mark.parametrize("name, word", [
    ("unknown_subckt", "unknown subckt"),
    ("syntax_error",   "unknown parameter"),
    ("ignored_line",   "ignored"),
])
def test_broken_deck(cases, tmp_path, name, word):
    with pytest.raises(SimulationError) as raised:
        run.run(deck(cases, name), tmp_path, name=name)
    message = str(raised.value)
    assert str(tmp_path / f"{name}.sp") in message
    assert word in message


def test_time_out(cases, tmp_path):
    start = time.monotonic()
    with pytest.raises(SimulationError, match="time-out"):
        run.run(deck(cases, "long_transient"), tmp_path, timeout_s=0.5)
    assert time.monotonic() - start < 5


def test_ngspice_missing(cases, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run.run(deck(cases, "divider"), tmp_path / "divider")


# ---------------------------------------------------------------------------
# Parallel runs
# ---------------------------------------------------------------------------
def test_many(cases, tmp_path):
    decks = {"tt": deck(cases, "divider"), "ss_hot": deck(cases, "divider")}
    outputs, failures = run.run_each(decks, tmp_path)
    assert failures == {}
    assert sorted(outputs) == ["ss_hot", "tt"]
    for name in decks:
        assert parse_figures(outputs[name], ("vout_v",))["vout_v"] == 0.9
        assert (tmp_path / name / "bench.out").is_file()


def test_many_names_every_failure(cases, tmp_path):
    decks = {"tt":      deck(cases, "divider"),
             "ss_hot":  deck(cases, "unknown_subckt"),
             "ff_cold": deck(cases, "syntax_error")}
    outputs, failures = run.run_each(decks, tmp_path, workers=2)
    assert sorted(failures) == ["ff_cold", "ss_hot"]
    assert all(isinstance(error, SimulationError) for error in failures.values())
    assert "unknown subckt" in str(failures["ss_hot"])
    assert sorted(outputs) == ["tt"]
    for name in decks:
        assert (tmp_path / name / "bench.out").is_file()
