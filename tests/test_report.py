# ===========================================================================
# test_report.py
# Margins, margin table and generated sizing files
# ===========================================================================
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jiago import report
from jiago import spec as spec_reader
from jiago.lookup import Tables
from jiago.tables import TableError
from jiago.topologies import folded_cascode

REPOSITORY = Path(__file__).resolve().parent.parent
TABLES     = REPOSITORY / "build" / "tables"
DESIGN     = REPOSITORY / "designs" / "cds_amp"
SPEC_NAME  = "specs/cds_amp.toml"
CROSSING   = "ss_cold"
COMMAND    = f"jiago size {SPEC_NAME} --topology folded_cascode"
STATES     = ("preset", "phi1", "phi2")

# Figures that meet every binding row with room
PASSING = {
    "gain_db":             60.0,
    "ugf_hz":              150e6,
    "pm_deg":              70.0,
    "cmfb_pm_deg":         55.0,
    "settle_s":            20e-9,
    "settle_input_step_s": 30e-9,
    "idd_a":               400e-6,
    "idd_off_a":           1e-9,
}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def jiago(*arguments):
    return subprocess.run([sys.executable, "-m", "jiago.cli", *arguments],
                          cwd=REPOSITORY, capture_output=True, text=True, timeout=120)


def require_tables(names):
    for name in names:
        if not (TABLES / f"{name}.npz").is_file():
            pytest.fail(f"gm/ID table build/tables/{name}.npz is missing; "
                        "run `make tables crossings`")


@pytest.fixture(scope="session")
def spec():
    return spec_reader.load(REPOSITORY / SPEC_NAME)


@pytest.fixture(scope="session")
def corner_names(spec):
    return [corner.name for corner in spec.corners]


@pytest.fixture(scope="session")
def tables(corner_names):
    require_tables(corner_names + [CROSSING])
    try:
        return {name: Tables.load(TABLES / f"{name}.npz") for name in corner_names + [CROSSING]}
    except TableError as error:
        pytest.fail(f"{error}; run `make tables crossings`")


@pytest.fixture(scope="module")
def result(spec, tables, corner_names):
    corners = {name: tables[name] for name in corner_names}
    return folded_cascode.size(spec, corners, [tables[CROSSING]])


@pytest.fixture(scope="module")
def sized(tmp_path_factory, corner_names):
    require_tables(corner_names + [CROSSING])
    out = tmp_path_factory.mktemp("sized")
    run = jiago("size", SPEC_NAME, "--topology", "folded_cascode", "--out", str(out))
    return run, out


def predictions(corner_names, **changes):
    """PASSING at every corner, with (corner, value) changes by figure."""
    values = {name: dict(PASSING) for name in corner_names}
    for key, (corner, value) in changes.items():
        values[corner][key] = value
    return values


def binding_rows(spec):
    return [row["name"] for row in spec.rows if not row.get("stretch")]


# ---------------------------------------------------------------------------
# Margin
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("value, expected", [
    (99.9e6,  -1e-3),
    (100.1e6, +1e-3),
    (50e6,    -0.5),
])
def test_margin_min_row(value, expected):
    assert report.margin(value, 100e6, "ugf_hz", "min") == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("value, expected", [
    (50.05e-9, 50 / 50.05 - 1),
    (49.95e-9, 50 / 49.95 - 1),
    (100e-9,   -0.5),
])
def test_margin_max_row(value, expected):
    margin = report.margin(value, 50e-9, "settle_s", "max")
    assert margin == pytest.approx(expected, rel=1e-6)
    assert (margin < 0) == (value > 50e-9)


@pytest.mark.parametrize("value, expected", [
    (54.99, 10 ** (-0.01 / 20) - 1),
    (55.01, 10 ** (+0.01 / 20) - 1),
    (55 + 20 * math.log10(2), 1.0),
])
def test_margin_db_row(value, expected):
    margin = report.margin(value, 55.0, "gain_db", "min")
    assert margin == pytest.approx(expected, rel=1e-6)
    assert (margin < 0) == (value < 55.0)


def test_margin_of_zero_current_is_unbounded():
    assert report.margin(0.0, 1e-6, "idd_off_a", "max") == math.inf


def test_margin_of_endless_settling_is_a_miss():
    assert report.margin(math.inf, 50e-9, "settle_s", "max") == -1.0


# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_of_min_row_is_least(order):
    values = {"tt": {"ugf_hz": 130e6}, "ss_hot": {"ugf_hz": 110e6}}
    ordered = {name: values[name] for name in order}
    assert report.worst(ordered, "ugf_hz", "min") == ("ss_hot", {"ugf_hz": 110e6})


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_of_max_row_is_greatest(order):
    values = {"tt": {"settle_s": 16e-9}, "ss_hot": {"settle_s": 18e-9}}
    ordered = {name: values[name] for name in order}
    assert report.worst(ordered, "settle_s", "max") == ("ss_hot", {"settle_s": 18e-9})


# ---------------------------------------------------------------------------
# Failing rows
# ---------------------------------------------------------------------------
def test_nothing_fails_with_room(spec, corner_names):
    assert report.failing_rows(spec, predictions(corner_names)) == []


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_low_ugf_names_row_and_corner(spec, corner_names, corner):
    missed = predictions(corner_names, ugf_hz=(corner, 99.9e6))
    assert report.failing_rows(spec, missed) == [("ugf", corner)]


@pytest.mark.parametrize("low, lower", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_failing_row_names_worst_of_two_corners(spec, corner_names, low, lower):
    missed = predictions(corner_names)
    missed[low]["ugf_hz"] = 95e6
    missed[lower]["ugf_hz"] = 90e6
    assert report.failing_rows(spec, missed) == [("ugf", lower)]


def test_no_crossover_fails_ugf(spec, corner_names):
    missed = predictions(corner_names, ugf_hz=("ff_cold", 0.0))
    assert report.failing_rows(spec, missed) == [("ugf", "ff_cold")]


def test_endless_settling_fails_settle(spec, corner_names):
    missed = predictions(corner_names, settle_s=("ss_hot", math.inf))
    assert report.failing_rows(spec, missed) == [("settle", "ss_hot")]


def test_missing_figure_raises(spec, corner_names):
    missed = predictions(corner_names)
    del missed["ss_hot"]["ugf_hz"]
    with pytest.raises(KeyError, match="ugf_hz"):
        report.failing_rows(spec, missed)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_nan_figure_fails_row(spec, corner_names, corner):
    missed = predictions(corner_names, ugf_hz=(corner, math.nan))
    assert report.failing_rows(spec, missed) == [("ugf", corner)]


# ---------------------------------------------------------------------------
# Generated text
# ---------------------------------------------------------------------------
def banner_lines(name, description):
    rule = "# " + "=" * 75
    return [rule, f"# {name}", f"# {description}", rule,
            f"# Generated by jiago ({COMMAND}); do not edit."]


def test_sizing_text_banner(result):
    lines = report.sizing_text(result, COMMAND).splitlines()
    assert lines[:5] == banner_lines("sizing.toml", "Device sizes of cds_amp")


def test_predictions_text_banner(result):
    lines = report.predictions_text(result, COMMAND).splitlines()
    assert lines[:5] == banner_lines("predictions.toml", "Predicted figures of cds_amp")


@pytest.mark.parametrize("label, field", [("nominal", "predictions"),
                                          ("without_ccm", "without_ccm")])
def test_predictions_text_holds_every_loop_state(result, label, field):
    written = tomllib.loads(report.predictions_text(result, COMMAND))[label]
    for corner, values in getattr(result, field).items():
        figures = written[corner]
        for state in STATES:
            assert figures[f"cmfb_{state}_pm_deg"] == round(values["cmfb"][state]["pm_deg"], 3)
        assert "cmfb_pm_preset_deg" not in figures
        assert figures["preset_switch_ohm"] == round(values["cmfb"]["preset"]["switch_ohm"], 1)
        assert figures["preset_level_v"] == round(values["voltages"]["preset"], 4)


def test_predictions_text_holds_the_static_error(result):
    written = tomllib.loads(report.predictions_text(result, COMMAND))["nominal"]
    for corner, values in result.predictions.items():
        figures = written[corner]
        for key in ("cm_error", "cm_sigma", "cm_worst", "first_phi2"):
            assert figures[f"{key}_mv"] == round(values[f"{key}_v"] * 1e3, 3), key
        assert figures["saturation_m7_preset_mv"] == round(
            values["saturation"]["m7_preset"] * 1e3, 1)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_cli_size_succeeds(sized):
    run, out = sized
    assert run.returncode == 0, run.stderr
    assert f"wrote {out / 'sizing.toml'}" in run.stdout
    assert f"wrote {out / 'predictions.toml'}" in run.stdout


@pytest.mark.parametrize("name", ["sizing.toml", "predictions.toml"])
def test_committed_files_are_fresh(sized, name):
    run, out = sized
    assert run.returncode == 0, run.stderr
    fresh = (out / name).read_text()
    committed = (DESIGN / name).read_text()
    assert committed == fresh, f"designs/cds_amp/{name} is stale; run `make size`"


def test_cli_table_lists_binding_rows(sized, spec, corner_names):
    run, _ = sized
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("row "))
    assert lines[header].split()[:2 + len(corner_names)] == ["row", "limit", *corner_names]

    rows = []
    for line in lines[header + 1:]:
        if not line.strip():
            break
        rows.append(line.split()[0])
    assert rows == binding_rows(spec)


def test_cli_lists_each_loop_state_with_and_without_ccm(sized):
    run, _ = sized
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    for state in STATES:
        listed = [line.split() for line in lines if line.split()[:1] == [state]]
        assert len(listed) == 1, state
        assert listed[0][-3:] == ["deg", "without", "Ccm"], state
    assert any(line.startswith("Static output common-mode error") for line in lines)


def test_cli_without_tables_fails(tmp_path):
    out = tmp_path / "out"
    run = jiago("size", SPEC_NAME, "--topology", "folded_cascode",
                "--tables", str(tmp_path), "--out", str(out))
    assert run.returncode == 1
    assert "tt.npz" in run.stderr and "table not found" in run.stderr
    assert not out.exists()


def test_cli_with_garbled_table_fails(tmp_path, corner_names):
    require_tables(corner_names)
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in corner_names:
        (folder / f"{name}.npz").symlink_to(TABLES / f"{name}.npz")
    (folder / "ss_hot.npz").unlink()
    (folder / "ss_hot.npz").write_bytes(b"not a table")
    out = tmp_path / "out"

    run = jiago("size", SPEC_NAME, "--topology", "folded_cascode",
                "--tables", str(folder), "--out", str(out))
    assert run.returncode == 1
    assert "ss_hot.npz" in run.stderr and "not a readable gm/ID table" in run.stderr
    assert not out.exists()
