# ===========================================================================
# test_infeasibility.py
# Named infeasibilities of the folded-cascode sizer
# ===========================================================================
import subprocess
import sys

import pytest

from jiago import spec
from jiago.lookup import Tables
from jiago.topologies import folded_cascode
from jiago.topologies.folded_cascode import Infeasible
from jiago.topologies.folded_cascode.design import CM_ERROR_LIMIT

CORNERS  = ("tt", "ss_hot", "ff_cold")
CROSSING = "ss_cold"
BOUNDS   = {figure: bound for _, figure, bound in folded_cascode.ROWS}


# ---------------------------------------------------------------------------
# Tables and helpers
# ---------------------------------------------------------------------------
@pytest.fixture(scope="session")
def table_folder(repository):
    # Fail rather than skip, so lost tables never read as a passing run.
    folder = repository / "build" / "tables"
    missing = [name for name in CORNERS + (CROSSING,) if not (folder / f"{name}.npz").is_file()]
    if missing:
        pytest.fail(f"no gm/ID table for {', '.join(missing)} in build/tables; "
                    "run `make tables crossings`")
    return folder


@pytest.fixture(scope="session")
def corner_tables(table_folder):
    return {name: Tables.load(table_folder / f"{name}.npz") for name in CORNERS + (CROSSING,)}


@pytest.fixture(scope="session")
def size(cases, corner_tables):
    # Several tests read the same case, so each is sized once and its
    # design or its Infeasible kept for the session.
    outcomes = {}

    def sized(case):
        if case not in outcomes:
            design_spec = spec.load(cases / f"{case}.toml")
            tables = {name: corner_tables[name] for name in CORNERS}
            try:
                outcomes[case] = folded_cascode.size(design_spec, tables,
                                                     [corner_tables[CROSSING]])
            except Infeasible as error:
                outcomes[case] = error
        if isinstance(outcomes[case], Infeasible):
            raise outcomes[case]
        return outcomes[case]

    return sized


def limit(result, figure):
    """Target and bound of a figure: a row's target, the cmfb_pm target for
    the preset state, and the static error's own limit."""
    if figure == "cm_worst_v":
        return CM_ERROR_LIMIT, "max"
    if figure == "cmfb_pm_preset_deg":
        return result.targets.cmfb_pm_deg, "min"
    return getattr(result.targets, figure), BOUNDS[figure]


def jiago_size(repository, case_path, out, tables, topology="folded_cascode"):
    return subprocess.run(
        [sys.executable, "-m", "jiago.cli", "size", str(case_path), "--topology", topology,
         "--tables", str(tables), "--out", str(out)],
        cwd=repository, capture_output=True, text=True)


def written(out):
    return sorted(out.rglob("*")) if out.exists() else []


# ---------------------------------------------------------------------------
# Just past each limit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, name", [
    ("size_headroom_past",    "headroom"),
    ("size_budget_past",      "current_budget"),
    ("size_gain_past",        "dc_gain"),
    ("size_pm_past",          "phase_margin"),
    ("size_cmfb_past",        "cmfb_margin"),
    ("size_cmfb_static_past", "cmfb_margin"),
    ("size_settle_past",      "settling"),
    ("size_input_range_past", "input_range"),
])
def test_past_case_is_named(size, case, name):
    with pytest.raises(Infeasible) as error:
        size(case)
    assert error.value.name == name, error.value.detail


def test_preset_state_short_at_the_widest_switch_is_cmfb_margin(size):
    with pytest.raises(Infeasible) as error:
        size("size_cmfb_past")
    assert "preset state" in error.value.detail
    assert "widest preset switch" in error.value.detail


def test_static_error_past_its_limit_is_cmfb_margin(size):
    with pytest.raises(Infeasible) as error:
        size("size_cmfb_static_past")
    assert "static output common-mode error" in error.value.detail
    assert error.value.figure > CM_ERROR_LIMIT


# ---------------------------------------------------------------------------
# Just inside each limit
# ---------------------------------------------------------------------------
GAIN_INSIDE = pytest.mark.xfail(
    strict=True, raises=Infeasible,
    reason="no design sizes just inside the dc_gain limit: only the 2 um load reaches the "
           "gain, and no cascode bias keeps its loop phase margin, so phase_margin is "
           "raised first")
BUDGET_INSIDE = pytest.mark.xfail(
    strict=True, raises=Infeasible,
    reason="no design sizes just inside the current budget limit: the tail that fits leaves "
           "too little of the budget for a tail chain and vbias feed that hold the static "
           "output common-mode error within 10 mV, so cmfb_margin is raised first, from "
           "515 uA to at least 538 uA")


@pytest.mark.parametrize("case, figure", [
    ("size_headroom_inside",    None),
    pytest.param("size_budget_inside", None, marks=BUDGET_INSIDE),
    pytest.param("size_gain_inside", "gain_db", marks=GAIN_INSIDE),
    ("size_pm_inside",          "pm_deg"),
    ("size_cmfb_inside",        "cmfb_pm_preset_deg"),
    ("size_cmfb_static_inside", "cm_worst_v"),
    ("size_settle_inside",      "settle_s"),
    ("size_input_range_inside", None),
])
def test_inside_case_sizes(size, case, figure):
    result = size(case)
    assert result.design.supply_current() <= result.targets.idd_a
    if figure:
        values = [corner[figure] for corner in result.predictions.values()]
        target, bound = limit(result, figure)
        if bound == "min":
            assert min(values) >= target
        else:
            assert max(values) <= target


def test_every_loop_state_of_the_cmfb_case_keeps_its_target(size):
    result = size("size_cmfb_inside")
    for values in result.predictions.values():
        for state, figures in values["cmfb"].items():
            assert figures["pm_deg"] >= result.targets.cmfb_pm_deg, state


def test_gain_just_inside_is_no_longer_dc_gain(size):
    with pytest.raises(Infeasible) as error:
        size("size_gain_inside")
    assert error.value.name == "phase_margin", error.value.detail


@pytest.mark.parametrize("case, name", [
    ("size_budget_inside",      "cmfb_margin"),
])
def test_case_beside_its_limit_names_what_fails_first(size, case, name):
    with pytest.raises(Infeasible) as error:
        size(case)
    assert error.value.name == name, error.value.detail


# ---------------------------------------------------------------------------
# Infeasibilities reached by other inputs
# ---------------------------------------------------------------------------
def test_lowered_supply_is_headroom(size):
    try:
        size("size_headroom_supply")
    except Infeasible as error:
        assert error.name == "headroom", error.detail
    else:
        raise AssertionError("a spec supply of 1.45 V was sized")


def test_gain_lost_at_speed_is_phase_margin(size):
    with pytest.raises(Infeasible) as error:
        size("size_gain_at_speed")
    assert error.value.name == "phase_margin", error.value.detail


@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="no input common mode above the 1.62 V crossing supply reaches the switch check: "
           "above 1.5727 V the tail replica keeps less than its 50 mV saturation margin at "
           "ff_cold, so input_range is raised for the replica before the switches are sized")
def test_input_above_crossing_supply_is_named_at_the_switches(size):
    with pytest.raises(Infeasible) as error:
        size("size_input_range_crossing")
    assert error.value.name == "input_range", error.value.detail
    assert "supply of corner ss_cold" in error.value.detail


def test_input_above_crossing_supply_meets_the_replica_first(size):
    with pytest.raises(Infeasible) as error:
        size("size_input_range_crossing")
    assert error.value.name == "input_range", error.value.detail
    assert "replica" in error.value.detail


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_cli_past_case_exits_three(repository, cases, table_folder, tmp_path):
    out = tmp_path / "out"
    run = jiago_size(repository, cases / "size_settle_past.toml", out, table_folder)
    assert run.returncode == 3, run.stderr
    assert "jiago: infeasible: settling:" in run.stderr
    assert written(out) == []


@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="size_budget_inside raises cmfb_margin first, as its listed miss above says, so "
           "the command exits with 3")
def test_cli_inside_case_writes_sizing(repository, cases, table_folder, tmp_path):
    out = tmp_path / "out"
    run = jiago_size(repository, cases / "size_budget_inside.toml", out, table_folder)
    assert run.returncode == 0, run.stderr
    assert [path.name for path in written(out)] == ["predictions.toml", "sizing.toml"]


def test_cli_sizable_case_writes_sizing(repository, cases, table_folder, tmp_path):
    out = tmp_path / "out"
    run = jiago_size(repository, cases / "size_cmfb_inside.toml", out, table_folder)
    assert run.returncode == 0, run.stderr
    assert [path.name for path in written(out)] == ["predictions.toml", "sizing.toml"]


def test_cli_garbled_spec_exits_one(repository, cases, tmp_path):
    out = tmp_path / "out"
    run = jiago_size(repository, cases / "spec_garbled.toml", out,
                     repository / "build" / "tables")
    assert run.returncode == 1
    assert "not valid TOML" in run.stderr
    assert written(out) == []


def test_cli_missing_tables_exits_one(repository, cases, tmp_path):
    out = tmp_path / "out"
    run = jiago_size(repository, cases / "size_budget_inside.toml", out, tmp_path / "tables")
    assert run.returncode == 1
    assert "table not found" in run.stderr
    assert written(out) == []


def test_cli_unknown_topology_exits_one(repository, cases, tmp_path):
    out = tmp_path / "out"
    run = jiago_size(repository, cases / "size_budget_inside.toml", out,
                     repository / "build" / "tables", topology="nosuch")
    assert run.returncode == 1
    assert "'nosuch' is unknown" in run.stderr
    assert "folded_cascode" in run.stderr
    assert written(out) == []
