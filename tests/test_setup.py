# ===========================================================================
# test_setup.py
# Make targets that sweep the tables sizing needs
# ===========================================================================
import argparse
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from jiago import spec, tables
from jiago.tables import TableError

SPEC_CORNERS = ("tt", "ss_hot", "ff_cold")
CROSSING     = "ss_cold"

# An outer `make test` passes its flags and command-line variables down
# through these; drop them so the dry run sees only the Makefile.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


# ---------------------------------------------------------------------------
# Dry runs of make
# ---------------------------------------------------------------------------
def sweep_options(words):
    parser = argparse.ArgumentParser(prog="jiago tables", add_help=False)
    parser.add_argument("--spec", default=str(spec.DEFAULT_SPEC))
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--kit")
    return parser.parse_args(words)


def swept_tables(repository, *targets):
    """Tables, relative to the root, that `make -n` of the targets would write."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in MAKE_VARIABLES}

    # -B takes every target as out of date, as on a fresh clone, whatever build/ holds
    result = subprocess.run(["make", "-n", "-B", *targets], cwd=repository, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    swept = set()
    for line in result.stdout.splitlines():
        words = shlex.split(line)
        if "jiago.cli" not in words:
            continue
        command = words[words.index("jiago.cli") + 1:]
        if command[:1] != ["tables"]:
            continue
        options = sweep_options(command[1:])
        corners = options.corner or [corner.name
                                     for corner in spec.load(repository / options.spec).corners]
        swept.update(Path(options.out) / f"{name}.npz" for name in corners)
    return swept


def named_command(error):
    found = re.search(r"run `([^`]+)`", str(error.value))
    assert found, str(error.value)
    return found.group(1)


# ---------------------------------------------------------------------------
# Default target
# ---------------------------------------------------------------------------
def test_default_target_sweeps_crossing(repository):
    assert Path("build/tables") / f"{CROSSING}.npz" in swept_tables(repository)


def test_default_target_sweeps_spec_corners(repository):
    swept = swept_tables(repository)
    for name in SPEC_CORNERS:
        assert Path("build/tables") / f"{name}.npz" in swept


# ---------------------------------------------------------------------------
# Missing tables
# ---------------------------------------------------------------------------
def test_missing_crossing_names_its_target(repository, tmp_path):
    with pytest.raises(TableError) as error:
        tables.load(tmp_path / f"{CROSSING}.npz")
    tool, target = named_command(error).split()

    assert tool == "make"
    assert Path("build/tables") / f"{CROSSING}.npz" in swept_tables(repository, target)


@pytest.mark.parametrize("corner_name", SPEC_CORNERS)
def test_missing_spec_corner_names_make_tables(repository, tmp_path, corner_name):
    with pytest.raises(TableError) as error:
        tables.load(tmp_path / f"{corner_name}.npz")

    assert named_command(error) == "make tables"
    assert Path("build/tables") / f"{corner_name}.npz" in swept_tables(repository, "tables")


def test_missing_crossing_without_target_names_sweep(tmp_path):
    with pytest.raises(TableError) as error:
        tables.load(tmp_path / "sf_hot.npz")
    assert named_command(error) == "jiago tables --corner sf_hot"


def test_sizing_without_crossing_names_its_target(repository, tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in SPEC_CORNERS:
        built = repository / "build" / "tables" / f"{name}.npz"
        if not built.is_file():
            pytest.fail(f"{built} is missing; run `make tables` first")
        (folder / f"{name}.npz").symlink_to(built)
    out = tmp_path / "out"

    result = subprocess.run([sys.executable, "-m", "jiago.cli", "size", "specs/cds_amp.toml",
                             "--topology", "folded_cascode", "--tables", str(folder),
                             "--out", str(out)],
                            cwd=repository, capture_output=True, text=True, timeout=120)

    assert result.returncode == 1
    assert f"{folder / CROSSING}.npz: table not found (run `make crossings`)" in result.stderr
    assert not out.exists()
