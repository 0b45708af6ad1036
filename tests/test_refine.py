# ===========================================================================
# test_refine.py
# Objective, constraints, choice of the best point and the search's count
# ===========================================================================
import math
import re
import shutil
import tomllib

import pytest

from jiago import cli, post, refine, sizing, spec
from jiago.refine import Constraint, Evaluation, RefineError
from jiago.measure import MeasureError
from jiago.refine_command import start_of

CORNERS = ("tt", "ss_hot", "ff_cold")
CHOICES = ("tail_ua", "branch_ratio", "cascode_gm_id", "source_gm_id", "sink_gm_id", "load_um",
           "source_um", "cascode_headroom_mv", "ccm_ff", "cc_ff", "vbias_feed", "tail_chain",
           "cf_ff")


@pytest.fixture(scope="module")
def tables(repository, design_spec):
    from jiago.lookup import Tables

    folder = repository / "build" / "tables"
    missing = [name for name in CORNERS + ("ss_cold",) if not (folder / f"{name}.npz").is_file()]
    if missing:
        pytest.fail(f"no gm/ID table for {', '.join(missing)} in build/tables; run make tables")
    return ({name: Tables.load(folder / f"{name}.npz") for name in CORNERS},
            [Tables.load(folder / "ss_cold.npz")])


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
def test_minimum_just_met_and_just_short():
    rule = Constraint("ugf", "ac", "ugf_mhz", "min", 120.0)
    assert rule.violation(120.01) == 0
    assert rule.violation(119.88) == pytest.approx(0.001)


def test_maximum_just_met_and_just_over():
    rule = Constraint("settle", "step", "settle_ns", "max", 50 / 1.2)
    assert rule.violation(41.66) == 0
    assert rule.violation(50 / 1.2 * 1.002) == pytest.approx(0.002)


def test_gain_is_judged_as_a_linear_ratio():
    # 55 dB with 20% margin is 56.584 dB; 0.1 dB short is 1.14% of the ratio
    rule = Constraint("gain", "ac", "gain_db", "min", 55 + 20 * math.log10(1.2), decibel=True)
    assert rule.violation(56.59) == 0
    assert rule.violation(rule.target - 0.1) == pytest.approx(1 - 10 ** (-0.1 / 20))


def test_every_binding_row_has_its_guard(design_spec):
    rules = {rule.name: rule for rule in refine.constraints(design_spec)}
    assert set(rules) == {"gain", "ugf", "pm", "cmfb_pm_preset", "cmfb_pm_phi1", "cmfb_pm_phi2",
                          "settle", "settle_input_step", "bigstep_final", "idd", "idd_off",
                          "vocm_first"}
    assert rules["ugf"].target == pytest.approx(110)
    assert rules["pm"].target == pytest.approx(65)
    assert rules["cmfb_pm_phi1"].target == rules["cmfb_pm_phi2"].target == pytest.approx(50)
    assert rules["cmfb_pm_preset"].target == pytest.approx(50)
    assert rules["cmfb_pm_preset"].bound == "min"
    for state in ("preset", "phi1", "phi2"):
        rule = rules[f"cmfb_pm_{state}"]
        assert (rule.bench, rule.figure) == ("cmloop", f"pm_{state}_deg")
    assert rules["settle"].target == rules["settle_input_step"].target == pytest.approx(50 / 1.1)
    assert rules["idd"].target == pytest.approx(700 / 1.1)
    assert rules["idd_off"].target == pytest.approx(1 / 1.1)
    assert rules["gain"].target == pytest.approx(55 + 20 * math.log10(1.1))
    assert rules["vocm_first"].target == pytest.approx(20 / 1.1)
    assert rules["bigstep_final"].target == pytest.approx(0.1 / 1.1)


def test_design_margin_is_a_goal_of_its_own(design_spec):
    rules = {rule.name: rule for rule in refine.constraints(design_spec, refine.MARGIN)}
    assert rules["ugf"].target == pytest.approx(120)
    assert rules["pm"].target == pytest.approx(72)
    assert rules["cmfb_pm_preset"].target == pytest.approx(54)
    assert rules["settle"].target == pytest.approx(50 / 1.2)
    assert rules["gain"].target == pytest.approx(55 + 20 * math.log10(1.2))


# Each row just inside and just past its guard: (value inside, value past)
GUARDED = {
    "gain":              (55 + 20 * math.log10(1.1) + 0.01, 55 + 20 * math.log10(1.1) - 0.01),
    "ugf":               (110.01, 109.99),
    "pm":                (65.01, 64.99),
    "cmfb_pm_preset":    (50.01, 49.99),
    "cmfb_pm_phi1":      (50.01, 49.99),
    "cmfb_pm_phi2":      (50.01, 49.99),
    "settle":            (50 / 1.1 - 0.01, 50 / 1.1 + 0.01),
    "settle_input_step": (50 / 1.1 - 0.01, 50 / 1.1 + 0.01),
    "bigstep_final":     (0.1 / 1.1 - 1e-4, 0.1 / 1.1 + 1e-4),
    "idd":               (700 / 1.1 - 0.1, 700 / 1.1 + 0.1),
    "idd_off":           (1 / 1.1 - 1e-3, 1 / 1.1 + 1e-3),
    "vocm_first":        (20 / 1.1 - 0.01, 20 / 1.1 + 0.01),
}


@pytest.mark.parametrize("name", sorted(GUARDED))
def test_row_just_inside_and_just_past_its_guard(design_spec, name):
    rule = next(rule for rule in refine.constraints(design_spec) if rule.name == name)
    inside, past = GUARDED[name]
    assert rule.violation(inside) == 0
    assert rule.violation(past) > 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_of_a_guarded_row_in_both_orders(design_spec, order):
    """One corner inside the ugf guard and one past it: the point is short
    whichever corner comes first."""
    rule = next(rule for rule in refine.constraints(design_spec) if rule.name == "ugf")
    values = (110.5, 109.5)
    found = {}
    for corner, index in zip(("tt", "ss_hot"), order):
        found[("ac", corner)] = {"ugf_mhz": values[index]}
        found[("wake", corner)] = {"energy_pj": 200.0}
    evaluation = refine.score(Evaluation(0, {}), found, (rule,), "ss_hot")
    assert not evaluation.feasible
    short = [key for key, value in evaluation.violations.items() if value]
    assert short == [f"ugf@{'ss_hot' if order == (0, 1) else 'tt'}"]
    worst = refine.worst_row(evaluation, refine.Constraint("ugf", "ac", "ugf_mhz", "min", 100.0),
                             ["tt", "ss_hot"])
    assert worst[2] == 109.5


def test_equal_objectives_go_to_the_point_nearer_the_design_margin(design_spec):
    guard = tuple(rule for rule in refine.constraints(design_spec) if rule.name == "ugf")
    goal = tuple(rule for rule in refine.constraints(design_spec, refine.MARGIN)
                 if rule.name == "ugf")
    points = []
    for index, ugf in enumerate((115.0, 125.0)):
        found = {("ac", "tt"): {"ugf_mhz": ugf}, ("wake", "tt"): {"energy_pj": 200.0}}
        points.append(refine.score(Evaluation(index, {}), found, guard, "tt", goal))
    assert all(point.feasible for point in points)
    assert refine.best_of(points).index == 1
    assert refine.best_of(points[::-1]).index == 1


def test_vocm_first_is_the_signoff_row(repository):
    with open(repository / "signoff" / "cds_amp.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    assert rows["vocm_first"]["max"] == refine.VOCM_FIRST_MV
    assert rows["vocm_first"]["figure"] == "step.vocm_err_mv"


def test_preset_margin_is_the_signoff_row(repository, design_spec):
    with open(repository / "signoff" / "cds_amp.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    rule = next(rule for rule in refine.constraints(design_spec, margin=1.0)
                if rule.name == "cmfb_pm_preset")
    assert rows["cmfb_pm_preset"]["figure"] == f"{rule.bench}.{rule.figure}"
    assert rows["cmfb_pm_preset"]["min"] == pytest.approx(rule.target)


# ---------------------------------------------------------------------------
# Scores
# ---------------------------------------------------------------------------
RULES = (Constraint("ugf", "ac", "ugf_mhz", "min", 120.0),
         Constraint("settle", "step", "settle_ns", "max", 40.0))


def figures(ugf=130.0, settle=20.0, energy=200.0):
    found = {}
    for corner in ("tt", "ss_hot"):
        found[("ac", corner)] = {"ugf_mhz": ugf}
        found[("step", corner)] = {"settle_ns": settle}
        found[("wake", corner)] = {"energy_pj": energy}
    return found


def scored(index=0, **values):
    return refine.score(Evaluation(index, {}), figures(**values), RULES, "ss_hot")


def test_objective_of_a_feasible_point():
    evaluation = scored(energy=200.0)
    assert evaluation.feasible
    assert evaluation.objective == pytest.approx(200.0 / refine.ENERGY_SCALE_PJ)


def test_penalty_of_a_short_point():
    # 10% short at both corners: two violations of 0.1
    evaluation = scored(ugf=108.0)
    assert not evaluation.feasible and evaluation.complete
    assert evaluation.objective == pytest.approx(2.0 + refine.PENALTY_WEIGHT * 0.2)


def test_missing_figure_is_not_complete():
    found = figures()
    found[("step", "tt")] = {"settle_ns": post.Missed("leaves the band")}
    evaluation = refine.score(Evaluation(0, {}), found, RULES, "ss_hot")
    assert not evaluation.complete
    assert "step.settle_ns@tt: leaves the band" in evaluation.missing


def test_failed_run_is_not_complete():
    found = figures()
    found[("ac", "ss_hot")] = MeasureError("run.log: file not found")
    evaluation = refine.score(Evaluation(0, {}), found, RULES, "ss_hot")
    assert not evaluation.complete


def test_bench_not_run_is_not_complete():
    found = figures()
    del found[("step", "ss_hot")]
    evaluation = refine.score(Evaluation(0, {}), found, RULES, "ss_hot")
    assert "step@ss_hot: not run" in evaluation.missing and not evaluation.complete


def test_missing_energy_is_not_complete():
    found = figures()
    found[("wake", "ss_hot")] = {"energy_pj": post.Missed("never settles")}
    assert not refine.score(Evaluation(0, {}), found, RULES, "ss_hot").complete


def test_energy_is_taken_at_the_objective_corner():
    found = figures()
    found[("wake", "tt")] = {"energy_pj": 1.0}
    assert refine.score(Evaluation(0, {}), found, RULES, "ss_hot").energy_pj == 200.0


def test_evaluation_without_a_design_takes_the_failed_objective():
    evaluation = Evaluation(0, {}, error="no design: headroom")
    assert evaluation.objective == refine.FAILED_OBJECTIVE and not evaluation.complete


# ---------------------------------------------------------------------------
# The best point
# ---------------------------------------------------------------------------
def test_failed_evaluation_is_never_best():
    failed = Evaluation(0, {}, error="no runs: ngspice failed")
    short = scored(index=1, ugf=60.0)
    assert refine.best_of([failed, short]) is short
    assert refine.best_of([failed]) is None


def test_missing_figure_is_never_best_even_when_cheaper():
    found = figures(energy=10.0)
    found[("step", "tt")] = {"settle_ns": post.Missed("leaves the band")}
    cheap = refine.score(Evaluation(0, {}), found, RULES, "ss_hot")
    dear = scored(index=1, energy=300.0)
    assert refine.best_of([cheap, dear]) is dear


def test_feasible_beats_a_cheaper_short_point_in_both_orders():
    short = scored(index=0, ugf=119.9, energy=100.0)
    feasible = scored(index=1, energy=250.0)
    assert short.objective < feasible.objective
    assert refine.best_of([short, feasible]) is feasible
    assert refine.best_of([feasible, short]) is feasible


def test_lower_energy_wins_in_both_orders():
    low, high = scored(index=0, energy=150.0), scored(index=1, energy=151.0)
    assert refine.best_of([low, high]) is low
    assert refine.best_of([high, low]) is low


def test_equal_objectives_pick_the_first_in_both_orders():
    first, second = scored(index=3, energy=200.0), scored(index=7, energy=200.0)
    assert refine.best_of([first, second]) is first
    assert refine.best_of([second, first]) is first


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
START = {variable.name: (variable.low + variable.high) / 2 for variable in refine.VARIABLES}
START.update(cf_ff=450.0, tail_chain=2.0, vbias_feed=10.0)


def bowl(index, choices):
    """A feasible point whose energy is least at the start's tail current
    less 20 uA."""
    energy = 100.0 + (choices["tail_ua"] - START["tail_ua"] + 20.0) ** 2
    return refine.score(Evaluation(index, choices), figures(energy=energy), RULES, "ss_hot")


def test_count_limit_ends_the_search():
    calls = []

    def counted(index, choices):
        calls.append(index)
        return bowl(index, choices)

    history, best = refine.search(START, counted, evaluations=15, echo=lambda line: None)
    assert len(history) == len(calls) == 15
    assert calls == list(range(15))
    assert best.energy_pj == min(item.energy_pj for item in history)


def test_search_starts_at_the_start():
    history, _ = refine.search(START, bowl, evaluations=1, echo=lambda line: None)
    assert history[0].choices == START


def test_search_improves_on_the_start():
    history, best = refine.search(START, bowl, evaluations=40, echo=lambda line: None)
    assert best.energy_pj < history[0].energy_pj
    assert best.choices["tail_ua"] < START["tail_ua"]


def test_no_evaluation_count():
    with pytest.raises(RefineError, match="at least 1"):
        refine.search(START, bowl, evaluations=0, echo=lambda line: None)


def test_values_keep_their_bounds_and_grid():
    tail = refine.VARIABLES[0]
    assert tail.value(100.0, 100.0) == tail.high
    assert tail.value(100.0, -100.0) == tail.low
    assert tail.value(100.0, 0.1) == pytest.approx(round(100.0 * 1.5 ** 0.1, 1))


# ---------------------------------------------------------------------------
# Sizing file and decks
# ---------------------------------------------------------------------------
def garbled(tmp_path, default_sizing_path, old, new):
    text = default_sizing_path.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def with_choice(tmp_path, default_sizing_path, name, value):
    """The committed sizing with one [choices] entry set to value."""
    head, rest = default_sizing_path.read_text().split("[choices]\n")
    choices, tail = rest.split("\n[", 1)
    changed, count = re.subn(rf"^{name} +=.*$", f"{name} = {value}", choices, flags=re.M)
    assert count == 1
    path = tmp_path / "sizing.toml"
    path.write_text(head + "[choices]\n" + changed + "\n[" + tail)
    return path


def test_choices_are_the_new_set(default_sizing_path):
    assert set(refine.NAMES) | set(refine.FIXED) == set(CHOICES)
    assert set(sizing.load(default_sizing_path)["choices"]) == set(CHOICES)


@pytest.mark.parametrize("old, new, message", [
    ("[choices]", "[chosen]", "no \\[choices\\] table"),
    ("vbias_feed          = 10\n", "", "lacks \\['vbias_feed'\\]"),
    ("cc_ff               = 50", 'cc_ff               = "fifty"', "not a positive number"),
    ("vbias_feed          = 10", "vbias_feed          = 10\nspare = 1", "unknown \\['spare'\\]"),
    ("tail_chain          = 2", "tail_chain          = -2", "not a positive number"),
    ("ccm_ff              = 0", "ccm_ff              = -50",
     "ccm_ff = -50 is not a non-negative number"),
    ("ccm_ff              = 0", 'ccm_ff              = "none"', "not a non-negative number"),
])
def test_garbled_choices_fail(tmp_path, default_sizing_path, tables, design_spec, old, new,
                              message):
    path = garbled(tmp_path, default_sizing_path, old, new)
    with pytest.raises(RefineError, match=message):
        start_of(path, *tables[:1], design_spec, tables[1])


@pytest.mark.parametrize("name", [name for name in CHOICES if name != "ccm_ff"])
def test_zero_choice_fails(tmp_path, default_sizing_path, name):
    path = with_choice(tmp_path, default_sizing_path, name, 0)
    with pytest.raises(RefineError, match=rf"{name} = 0 is not a positive number"):
        refine.read_choices(sizing.load(path), str(path))


def test_ccm_may_be_zero(default_sizing_path):
    table = sizing.load(default_sizing_path)
    assert table["choices"]["ccm_ff"] == 0
    choices = refine.read_choices(table, str(default_sizing_path))
    assert choices["ccm_ff"] == 0.0
    assert choices == {name: float(value) for name, value in table["choices"].items()}


def test_devices_that_do_not_follow_their_choices_fail(tmp_path, default_sizing_path, tables,
                                                      design_spec):
    path = garbled(tmp_path, default_sizing_path, "vbias_feed          = 10",
                   "vbias_feed          = 12")
    with pytest.raises(RefineError, match="do not follow"):
        start_of(path, *tables[:1], design_spec, tables[1])


def test_committed_sizing_follows_its_choices(default_sizing_path, tables, design_spec):
    choices = start_of(default_sizing_path, *tables[:1], design_spec, tables[1])
    table = sizing.load(default_sizing_path)
    assert choices == {name: float(value) for name, value in table["choices"].items()}
    assert choices["ccm_ff"] == 0.0


def test_garbled_sizing_fails_on_the_command_line(tmp_path, repository, capsys):
    path = tmp_path / "sizing.toml"
    path.write_text("[choices\ntail_ua = 1\n")
    status = cli.main(["refine", str(repository / spec.DEFAULT_SPEC), "--topology",
                       "folded_cascode", "--sizing", str(path), "--tables",
                       str(repository / "build" / "tables"), "--evaluations", "1",
                       "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "not valid TOML" in capsys.readouterr().err


def test_corner_supply_is_the_last_parameter(design_spec, tmp_path, pdk_root):
    corner = design_spec.corner("ss_hot")
    text = refine.deck("op", corner, design_spec, tmp_path)
    lines = text.splitlines()
    settings = [index for index, line in enumerate(lines) if line.startswith(".param vdd=")]
    assert lines[settings[-1]] == ".param vdd=1.62"
    assert lines.index(".param vdd=1.8") < settings[-1] < lines.index(".end")


# ---------------------------------------------------------------------------
# A refinement of three evaluations
# ---------------------------------------------------------------------------
def test_three_evaluations(repository, default_sizing_path, tmp_path, capsys, pdk_root):
    shutil.copy(default_sizing_path, tmp_path / "start.toml")
    status = cli.main(["refine", str(repository / spec.DEFAULT_SPEC), "--topology",
                       "folded_cascode", "--sizing", str(tmp_path / "start.toml"),
                       "--tables", str(repository / "build" / "tables"), "--evaluations", "3",
                       "--runs", str(tmp_path / "runs"), "--out", str(tmp_path / "out"),
                       "--report", str(tmp_path / "table.rst")])
    out = capsys.readouterr().out
    assert re.findall(r"^evaluation (\d+):", out, re.M) == ["1", "2", "3"]

    # the energy of the first point against the op bench's supply current
    # times the wake bench's on-time, at 1.62 V
    runs = tmp_path / "runs" / "evaluation_001" / "runs"
    wake = refine.bench_figures("wake", runs / "wake_ss_hot")
    idd = refine.bench_figures("op", runs / "op_ss_hot")["idd_ua"]
    assert wake["energy_pj"] == pytest.approx(1.62 * idd * wake["t_wake_ns"] * 1e-3, rel=0.05)
    assert "3 evaluations" in out
    if status == 0:
        written = tomllib.loads((tmp_path / "out" / "sizing.toml").read_text())
        assert "jiago refine" in (tmp_path / "out" / "sizing.toml").read_text()
        assert set(written["choices"]) == set(refine.NAMES) | set(refine.FIXED)
    else:
        assert status == 3 and not (tmp_path / "out").exists()
