# ===========================================================================
# test_spec.py
# Spec file reader and its named errors
# ===========================================================================
import itertools
import re
from dataclasses import replace

import pytest

from jiago import spec
from jiago.spec import Corner, SpecError


def variant(cases, tmp_path, changes, base="spec_alone.toml"):
    """Copy of a case with the first line of each key rewritten, or dropped for None."""
    text = (cases / base).read_text()
    for key, value in changes.items():
        line = re.compile(rf"^{key}\s*=.*\n", re.MULTILINE)
        assert line.search(text), key
        text = line.sub("" if value is None else f"{key} = {value}\n", text, count=1)
    path = tmp_path / "variant.toml"
    path.write_text(text)
    return path


def refused(path, kind):
    with pytest.raises(SpecError) as error:
        spec.load(path)
    assert error.value.kind == kind, str(error.value)
    assert path.name in str(error.value)
    return str(error.value)


# ---------------------------------------------------------------------------
# Default spec
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def default(repository):
    return spec.load(repository / spec.DEFAULT_SPEC)


def test_default_corners(default):
    assert [corner.name for corner in default.corners] == ["tt", "ss_hot", "ff_cold"]
    assert [corner.vdd for corner in default.corners] == [1.8, 1.62, 1.98]
    assert default.corner("ss_hot") == Corner("ss_hot", "ss", 1.62, 85, "high", "high")
    assert default.corner("ff_cold") == Corner("ff_cold", "ff", 1.98, -20, "low", "low")
    assert (default.corner("tt").res, default.corner("tt").cap) == ("nominal", "nominal")


def test_default_inputs(default):
    assert default.current_budget_ua == 700
    assert default.load_per_side_pf == 1.0
    assert default.closed_loop_gain == 2.0
    assert default.step_v == 0.5
    assert default.supply_range() == (1.62, 1.98)
    assert default.kit == "sky130"


def test_default_input_levels(default):
    levels = default.input_range
    assert (levels.pixel_min_v, levels.pixel_max_v) == (0.5, 1.3)
    assert levels.pixel_difference_max_v == 0.35
    assert levels.vcmi_v == 1.0
    assert levels.vocm_v(default.corner("tt").vdd) == pytest.approx(0.9)


def test_default_takes_limits(default, repository):
    assert default.limits_path == (repository / "signoff" / "cds_amp.limits.toml").resolve()
    assert "idd" in [row["name"] for row in default.rows]


def test_unknown_corner_raises(default):
    with pytest.raises(SpecError, match="sf_hot") as error:
        default.corner("sf_hot")
    assert error.value.kind == "unknown_corner"


# ---------------------------------------------------------------------------
# Spec without limits
# ---------------------------------------------------------------------------
def test_spec_alone_reads(cases):
    alone = spec.load(cases / "spec_alone.toml")
    assert [corner.name for corner in alone.corners] == ["ff_cold", "tt", "ss_hot"]
    assert alone.current_budget_ua == 700
    assert alone.supply_range() == (1.62, 1.98)
    assert alone.limits_path is None
    assert alone.rows == []


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_supply_range_in_every_order(default, order):
    corners = tuple(default.corners[index] for index in order)
    assert replace(default, corners=corners).supply_range() == (1.62, 1.98)


def test_supply_range_of_one_corner(default):
    assert replace(default, corners=(default.corner("tt"),)).supply_range() == (1.8, 1.8)


# ---------------------------------------------------------------------------
# Unreadable files
# ---------------------------------------------------------------------------
def test_missing_spec_file_raises(cases):
    refused(cases / "spec_absent.toml", "missing_file")


def test_missing_include_raises(cases):
    message = refused(cases / "spec_missing_include.toml", "missing_include")
    assert "spec_absent_limits.toml" in message


def test_garbled_spec_raises(cases):
    refused(cases / "spec_garbled.toml", "garbled")


def test_garbled_limits_raise(cases):
    with pytest.raises(SpecError, match="spec_limits_garbled.toml") as error:
        spec.load(cases / "spec_include_garbled.toml")
    assert error.value.kind == "garbled"


# ---------------------------------------------------------------------------
# Rejected spec files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, kind, message", [
    ("spec_unknown_key",        "unknown_key",   "load_per_side_ff"),
    ("spec_corner_unknown_key", "unknown_key",   "mos"),
    ("spec_missing_load",       "missing_field", "load_per_side_pf"),
    ("spec_repeated_corner",    "repeated",      "corner"),
    ("spec_repeated_budget",    "repeated",      "current_budget_ua"),
    ("spec_duplicate_corner",   "repeated",      "'tt'"),
    ("spec_zero_load",          "bad_value",     "load_per_side_pf = 0.0 is not positive"),
    ("spec_unknown_process",    "bad_value",     "'xs'"),
    ("spec_kit_nokit",          "bad_value",     "nokit"),
])
def test_bad_spec_raises(cases, case, kind, message):
    assert message in refused(cases / f"{case}.toml", kind)


def test_limits_without_budget_row_raise(cases):
    with pytest.raises(SpecError, match="spec_limits_no_idd.toml.*'idd'") as error:
        spec.load(cases / "spec_no_idd.toml")
    assert error.value.kind == "missing_field"


def test_limits_of_other_kit_raise(cases):
    with pytest.raises(SpecError, match="spec_limits_nokit.toml.*nokit") as error:
        spec.load(cases / "spec_include_nokit.toml")
    assert error.value.kind == "bad_value"


@pytest.mark.parametrize("changes, kind", [
    ({"current_budget_ua": None}, "missing_field"),
    ({"closed_loop_gain": None},  "missing_field"),
    ({"step_v": None},            "missing_field"),
    ({"vcmi_v": None},            "missing_field"),
    ({"temp": None},              "missing_field"),
    ({"vdd": '"1.8"'},            "bad_value"),
    ({"load_per_side_pf": "true"}, "bad_value"),
    ({"process": '"TT"'},         "bad_value"),
    ({"res": '"typical"'},        "bad_value"),
    ({"cap": '"medium"'},         "bad_value"),
    ({"name": '""'},              "bad_value"),
])
def test_bad_field_raises(cases, tmp_path, changes, kind):
    refused(variant(cases, tmp_path, changes), kind)


def test_unknown_level_raises(cases, tmp_path):
    text = (cases / "spec_alone.toml").read_text()
    path = tmp_path / "variant.toml"
    path.write_text(text.replace("vcmi_v ", "pixel_span_v = 0.8\nvcmi_v ", 1))
    assert "pixel_span_v" in refused(path, "unknown_key")


def test_include_that_is_not_text_raises(cases, tmp_path):
    refused(variant(cases, tmp_path, {"include": "3"}, base="spec_tiny_load.toml"), "bad_value")


def test_corner_that_is_not_an_array_raises(cases, tmp_path):
    text = (cases / "spec_alone.toml").read_text().split("[[corner]]")[0]
    path = tmp_path / "variant.toml"
    path.write_text(text + '[corner]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    refused(path, "bad_value")


def test_spec_without_corners_raises(cases, tmp_path):
    path = tmp_path / "variant.toml"
    path.write_text((cases / "spec_alone.toml").read_text().split("[[corner]]")[0])
    refused(path, "missing_field")


# ---------------------------------------------------------------------------
# Limits of each number
# ---------------------------------------------------------------------------
LEVELS   = ["pixel_min_v", "pixel_max_v", "pixel_difference_max_v", "vcmi_v", "vocm_fraction"]
POSITIVE = ["load_per_side_pf", "closed_loop_gain", "step_v", "current_budget_ua", "vdd", *LEVELS]


def value_of(loaded, key):
    return getattr(loaded.input_range if key in LEVELS else loaded, key)


@pytest.mark.parametrize("key", POSITIVE)
@pytest.mark.parametrize("value", ["0", "-0.1", "inf", "nan"])
def test_non_positive_number_raises(cases, tmp_path, key, value):
    refused(variant(cases, tmp_path, {key: value}), "bad_value")


@pytest.mark.parametrize("key", [key for key in POSITIVE if key not in ("vdd", "pixel_max_v")])
def test_tiny_positive_number_reads(cases, tmp_path, key):
    assert value_of(spec.load(variant(cases, tmp_path, {key: "1e-9"})), key) == 1e-9


def test_tiny_load_reads(cases):
    assert spec.load(cases / "spec_tiny_load.toml").load_per_side_pf == 1e-6


@pytest.mark.parametrize("process", spec.PROCESSES)
def test_every_process_reads(cases, tmp_path, process):
    alone = spec.load(variant(cases, tmp_path, {"process": f'"{process}"'}))
    assert alone.corner("ff_cold").process == process


@pytest.mark.parametrize("temp", ["-40", "0", "150"])
def test_any_finite_temperature_reads(cases, tmp_path, temp):
    assert spec.load(variant(cases, tmp_path, {"temp": temp})).corners[0].temp == float(temp)


@pytest.mark.parametrize("temp", ["inf", "-inf", "nan"])
def test_non_finite_temperature_raises(cases, tmp_path, temp):
    refused(variant(cases, tmp_path, {"temp": temp}), "bad_value")


# ---------------------------------------------------------------------------
# Input levels
# ---------------------------------------------------------------------------
# The first corner of spec_alone is ff_cold, so a vdd change moves the lowest
# supply from the last corner to the first.
@pytest.mark.parametrize("changes", [
    {"pixel_max_v": "1.62"},
    {"vcmi_v": "1.62"},
    {"vdd": "1.5", "pixel_max_v": "1.5"},
    {"vdd": "1.5", "vcmi_v": "1.5"},
    {"pixel_min_v": "0.95"},
    {"pixel_difference_max_v": "0.8"},
    {"pixel_min_v": "0.4", "pixel_max_v": "0.7", "pixel_difference_max_v": "0.3"},
    {"vocm_fraction": "0.999"},
])
def test_levels_at_their_limit_read(cases, tmp_path, changes):
    loaded = spec.load(variant(cases, tmp_path, changes))
    for key, value in changes.items():
        if key in LEVELS:
            assert value_of(loaded, key) == float(value)


@pytest.mark.parametrize("changes", [
    {"pixel_max_v": "1.63"},
    {"vcmi_v": "1.63"},
    {"vdd": "1.5", "pixel_max_v": "1.51"},
    {"vdd": "1.5", "vcmi_v": "1.51"},
    {"pixel_min_v": "1.3"},
    {"pixel_min_v": "1.31"},
    {"pixel_min_v": "0.96"},
    {"pixel_difference_max_v": "0.81"},
    {"vocm_fraction": "1.0"},
])
def test_levels_past_their_limit_raise(cases, tmp_path, changes):
    refused(variant(cases, tmp_path, changes), "bad_value")
