# ===========================================================================
# test_sizing.py
# Sizing file reader and its command-line failures
# ===========================================================================
import subprocess
import sys
from dataclasses import replace

import pytest

from jiago import sizing
from jiago.sizing import SizingError


def read(path):
    return sizing.input_pair(sizing.load(path), source=str(path))


# ---------------------------------------------------------------------------
# Default sizing
# ---------------------------------------------------------------------------
def test_default_sizing_loads(default_sizing_path):
    pair = read(default_sizing_path)
    assert pair.m2 == replace(pair.m1, name="m2")
    assert pair.m1.fingers % 8 == 0
    assert pair.mt.fingers % 2 == 0
    assert pair.m1.total_width == pytest.approx(pair.m1.width * pair.m1.fingers)


# ---------------------------------------------------------------------------
# Unreadable files
# ---------------------------------------------------------------------------
def test_missing_file_names_path(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(SizingError, match="absent.toml") as error:
        sizing.load(path)
    assert str(path) in str(error.value)


def test_garbled_file_raises(cases):
    with pytest.raises(SizingError, match="not valid TOML"):
        sizing.load(cases / "sizing_garbled.toml")


# ---------------------------------------------------------------------------
# Rejected entries
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("sizing_missing_key",       "lacks 'l'"),
    ("sizing_missing_device",    r"no \[input_pair.mt\] table"),
    ("sizing_unknown_key",       "unknown keys"),
    ("sizing_width_text",        "w is not a number"),
    ("sizing_off_grid",          "off the 5 nm grid"),
    ("sizing_short_length",      "under the 0.15 um"),
    ("sizing_narrow_width",      "under 0.42 um"),
    ("sizing_unequal_pair",      "m1 and m2 of input_pair differ"),
    ("sizing_fingers_not_eight", "multiple of 8"),
    ("sizing_tail_odd",          "must be even"),
])
def test_bad_sizing_raises(cases, case, message):
    with pytest.raises(SizingError, match=message):
        read(cases / f"{case}.toml")


def test_device_that_is_not_a_table_raises(cases):
    with pytest.raises(SizingError):
        read(cases / "sizing_device_not_table.toml")


@pytest.mark.parametrize("case", ["sizing_infinite_width", "sizing_nan_width"])
def test_non_finite_width_raises(cases, case):
    with pytest.raises(SizingError):
        read(cases / f"{case}.toml")


# ---------------------------------------------------------------------------
# Accepted limits
# ---------------------------------------------------------------------------
def test_minimum_length_passes(cases):
    pair = read(cases / "sizing_minimum_length.toml")
    assert pair.m1.length == pair.mt.length == 0.15


def test_minimum_width_passes(cases):
    pair = read(cases / "sizing_minimum_width.toml")
    assert pair.m1.width == pair.mt.width == 0.42


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def jiago(repository, *arguments):
    return subprocess.run([sys.executable, "-m", "jiago.cli", *arguments],
                          cwd=repository, capture_output=True, text=True, timeout=60)


def test_cli_writes_default_layout(repository, pdk_root, tmp_path):
    result = jiago(repository, "layout", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "input_pair.gds").is_file()


def test_cli_rejects_garbled_sizing(repository, pdk_root, tmp_path):
    result = jiago(repository, "layout", "--sizing", "tests/cases/sizing_garbled.toml",
                   "--out", str(tmp_path))
    assert result.returncode != 0
    assert "sizing_garbled.toml" in result.stderr
    assert list(tmp_path.rglob("*.gds")) == []
