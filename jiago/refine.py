# ===========================================================================
# refine.py
# Nelder-Mead refinement of a sizing on ngspice runs of the signoff benches
# ===========================================================================
"""The refinement varies the first cut's choices (tail current, source
ratio, gm/ID of the stacks, load length, Ccm and Cc), rebuilds the design
from them with the sizer's own functions, and runs the signoff bench decks on
the schematic at every corner. The objective is the energy of one CDS sample
at the sizing corner; every binding row, the three common-mode loop states
and the first-phi2 common mode are constraints with the design margin, each
as a penalty."""

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jiago import bench, netlist, post, report, sizing
from jiago.lookup import LookupRangeError
from jiago.measure import MeasureError
from jiago.spice import models, run
from jiago.topologies.folded_cascode import (BalanceError, Infeasible, Targets, balance,
                                             complete, draft, sizing_corner, snap_design)
from jiago.topologies.folded_cascode.design import CCM_STEP, GUARD, MARGIN, choices_of
from jiago.topologies.folded_cascode.search import CASCODE_LENGTH

EVALUATIONS     = 60
SIMPLEX_STEP    = 0.25
ENERGY_SCALE_PJ = 100.0
PENALTY_WEIGHT  = 10.0
MISSING_PENALTY = 1.0
FAILED_OBJECTIVE = 1e3
# The project's own row vocm_first of signoff/cds_amp.toml, in mV
VOCM_FIRST_MV   = 20.0
# The settling band of the step benches, in percent of the step
SETTLING_BAND_PCT = 0.1
LOG_NAME        = "bench.out"
# The decks of the binding rows, and the wake bench for the energy
BENCHES         = ("op", "ac", "loop", "cmloop", "step", "bigstep", "wake")


class RefineError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Free variables
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Variable:
    """One choice of the sizing. A scaled unit is a factor of `span` for a
    logarithmic variable and an amount of `span` for a linear one."""
    name: str
    low: float
    high: float
    span: float
    grid: float
    log: bool = False

    def value(self, start, scaled):
        if scaled == 0:
            return start
        raw = start * self.span ** scaled if self.log else start + self.span * scaled
        raw = min(max(raw, self.low), self.high)
        return round(round(raw / self.grid) * self.grid, 6)

    def bounds(self, start):
        if self.log:
            return (math.log(self.low / start) / math.log(self.span),
                    math.log(self.high / start) / math.log(self.span))
        return (self.low - start) / self.span, (self.high - start) / self.span


VARIABLES = (
    Variable("tail_ua",       60.0, 260.0, 1.5,  0.1, log=True),
    # I_B >= 1.2 I_T keeps the folding node up in a full slew
    Variable("branch_ratio",   1.2,   1.8, 0.5,  0.005),
    Variable("cascode_gm_id",  8.0,  20.0, 4.0,  0.1),
    Variable("source_gm_id",   6.0,  18.0, 4.0,  0.1),
    Variable("sink_gm_id",     6.0,  20.0, 4.0,  0.1),
    Variable("load_um",        0.5,   2.0, 0.5,  0.05),
    Variable("source_um",      0.25,  2.0, 0.25, 0.05),
    Variable("cascode_headroom_mv", 30.0, 150.0, 20.0, 1.0),
    Variable("ccm_ff",         0.0, 2000.0, 200.0, CCM_STEP * 1e15),
    Variable("cc_ff",         25.0, 200.0, 2.0,  5.0, log=True),
)
NAMES = tuple(variable.name for variable in VARIABLES)
# Choices that the search does not vary: Cf is set by the noise row, and the
# tail's reference chain and the vbias feed by the static common-mode error
FIXED = ("cf_ff", "tail_chain", "vbias_feed")
# Choices that may be zero
MAY_BE_ZERO = ("ccm_ff",)


def read_choices(table, source="sizing"):
    """The [choices] table of a sizing file, checked."""
    entries = table.get("choices") if isinstance(table, dict) else None
    if not isinstance(entries, dict):
        raise RefineError(f"{source}: no [choices] table, so the sizing cannot be rebuilt")
    wanted = set(NAMES) | set(FIXED)
    if set(entries) != wanted:
        missing, unknown = sorted(wanted - set(entries)), sorted(set(entries) - wanted)
        raise RefineError(f"{source}: [choices] lacks {missing} or has unknown {unknown}")
    for name, value in entries.items():
        least_word = "a non-negative" if name in MAY_BE_ZERO else "a positive"
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0 or (value == 0 and name not in MAY_BE_ZERO):
            raise RefineError(f"{source}: [choices] {name} = {value!r} is not {least_word} number")
    return {name: float(entries[name]) for name in entries}


# ---------------------------------------------------------------------------
# Design from the choices
# ---------------------------------------------------------------------------
def build(choices, tables, spec, crossing_tables=()):
    """The sizing Result of a set of choices, through the sizer's own draft,
    grid snapping, vbias balance and switch sizing. Raises Infeasible where
    the tables hold no bias point for it."""
    reference = tables[sizing_corner(spec).name]
    lengths = {"load": choices["load_um"], "cascode": CASCODE_LENGTH,
               "source_gm_id": choices["source_gm_id"], "sink_gm_id": choices["sink_gm_id"],
               "source": choices["source_um"],
               "cascode_headroom": choices["cascode_headroom_mv"] * 1e-3}
    try:
        design = draft(choices["tail_ua"] * 1e-6, lengths, choices["cascode_gm_id"],
                       choices["cf_ff"] * 1e-15, round(choices["ccm_ff"] * 1e-15, 18), reference,
                       spec, branch_ratio=choices["branch_ratio"], cc=choices["cc_ff"] * 1e-15,
                       tail_chain=int(choices["tail_chain"]))
        design = balance(snap_design(design), tables, spec, int(choices["vbias_feed"]))
    except (LookupRangeError, BalanceError) as error:
        raise Infeasible("headroom", None, f"no bias point at the sizing corner ({error})")
    return complete(design, tables, spec, crossing_tables)


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Constraint:
    name: str
    bench: str
    figure: str
    bound: str
    target: float
    decibel: bool = False

    def violation(self, value):
        """Relative shortfall of a figure against its target, 0 when met; a
        gain in dB is compared as the linear ratio it stands for."""
        if self.decibel:
            return max(0.0, 1.0 - 10 ** ((value - self.target) / 20))
        if self.bound == "min":
            return max(0.0, (self.target - value) / abs(self.target))
        return max(0.0, (value - self.target) / abs(self.target))


def constraints(spec, margin=None):
    """Every binding row, the three common-mode loop states and the
    first-phi2 common mode, with the guard for extraction; with a `margin`
    (the design margin, a goal) every row takes that margin instead."""
    if margin is None:
        targets, linear = Targets.guarded(spec), GUARD
    else:
        targets, linear = Targets.from_spec(spec, margin), margin
    return (
        Constraint("gain", "ac", "gain_db", "min", targets.gain_db, decibel=True),
        Constraint("ugf", "ac", "ugf_mhz", "min", targets.ugf_hz / 1e6),
        Constraint("pm", "loop", "pm_deg", "min", targets.pm_deg),
        Constraint("cmfb_pm_preset", "cmloop", "pm_preset_deg", "min", targets.cmfb_pm_deg),
        Constraint("cmfb_pm_phi1", "cmloop", "pm_phi1_deg", "min", targets.cmfb_pm_deg),
        Constraint("cmfb_pm_phi2", "cmloop", "pm_phi2_deg", "min", targets.cmfb_pm_deg),
        Constraint("settle", "step", "settle_ns", "max", targets.settle_s * 1e9),
        Constraint("settle_input_step", "bigstep", "settle_ns", "max",
                   targets.settle_input_step_s * 1e9),
        # the input step settles only where its output ends inside the band,
        # and this figure is given even where it does not
        Constraint("bigstep_final", "bigstep", "final_err_pct", "max",
                   SETTLING_BAND_PCT / linear),
        Constraint("idd", "op", "idd_ua", "max", targets.idd_a * 1e6),
        Constraint("idd_off", "op", "idd_off_ua", "max", targets.idd_off_a * 1e6),
        Constraint("vocm_first", "step", "vocm_err_mv", "max", VOCM_FIRST_MV / linear),
    )


# ---------------------------------------------------------------------------
# Evaluations
# ---------------------------------------------------------------------------
@dataclass
class Evaluation:
    index: int
    choices: dict
    energy_pj: float = math.nan
    figures: dict = field(default_factory=dict)
    violations: dict = field(default_factory=dict)
    missing: list = field(default_factory=list)
    error: str = ""
    without_ccm_deg: float = math.nan
    result: object = None
    raw: dict = field(default_factory=dict)
    goals: dict = field(default_factory=dict)

    @property
    def complete(self):
        return not self.error and not self.missing and math.isfinite(self.energy_pj)

    @property
    def feasible(self):
        return self.complete and not any(self.violations.values())

    @property
    def objective(self):
        """Energy over ENERGY_SCALE_PJ plus the penalties; an evaluation with
        no design or no runs takes FAILED_OBJECTIVE."""
        if self.error:
            return FAILED_OBJECTIVE
        energy = self.energy_pj / ENERGY_SCALE_PJ if math.isfinite(self.energy_pj) else 10.0
        return (energy + PENALTY_WEIGHT * sum(self.violations.values())
                + MISSING_PENALTY * len(self.missing))


def score(evaluation, figures, rules, objective_corner, goals=()):
    """Fill an evaluation's energy, violations and missing figures from the
    figures of its runs: figures[(bench, corner)] maps names to numbers, or
    to a Missed, and is a MeasureError where the run failed. `goals` are the
    same rows at the design margin, whose shortfalls only break ties."""
    evaluation.raw = figures
    corners = sorted({corner for _, corner in figures})
    for (name, corner), found in figures.items():
        if isinstance(found, Exception):
            evaluation.missing.append(f"{name}@{corner}: {found}")
    for rule in rules:
        for corner in corners:
            found = figures.get((rule.bench, corner))
            if found is None:
                evaluation.missing.append(f"{rule.bench}@{corner}: not run")
                continue
            if isinstance(found, Exception):
                continue
            value = found.get(rule.figure)
            key = f"{rule.name}@{corner}"
            if not isinstance(value, float) or not math.isfinite(value):
                reason = value.reason if isinstance(value, post.Missed) else "not printed"
                evaluation.missing.append(f"{rule.bench}.{rule.figure}@{corner}: {reason}")
                continue
            evaluation.figures[key] = value
            evaluation.violations[key] = rule.violation(value)
    for rule in goals:
        for corner in corners:
            value = evaluation.figures.get(f"{rule.name}@{corner}")
            if value is not None:
                evaluation.goals[f"{rule.name}@{corner}"] = rule.violation(value)
    wake = figures.get(("wake", objective_corner))
    if wake is None:
        evaluation.missing.append(f"wake@{objective_corner}: not run")
    if wake is None or isinstance(wake, Exception):
        return evaluation
    energy = wake.get("energy_pj")
    if isinstance(energy, float) and math.isfinite(energy):
        evaluation.energy_pj = energy
    else:
        reason = energy.reason if isinstance(energy, post.Missed) else "not printed"
        evaluation.missing.append(f"wake.energy_pj@{objective_corner}: {reason}")
    return evaluation


def best_of(evaluations):
    """The least-energy feasible evaluation, else the least penalised
    complete one; never one with a failed run or a missing figure. Of equal
    objectives the one nearer the design margin wins, and then the earlier
    evaluation, whatever the list's order."""
    eligible = [item for item in evaluations if item.complete]
    if not eligible:
        return None
    return min(eligible, key=lambda item: (not item.feasible, item.objective,
                                           sum(item.goals.values()), item.index))


def margin_of(rule, value):
    """Margin of a figure over the limit itself, as report.margin gives it."""
    key = "gain_db" if rule.decibel else "other"
    return report.margin(value, rule.target, key, rule.bound)


def worst_row(evaluation, rule, corners):
    """Worst corner's margin, corner and value of a row, or None where a
    corner gave no figure."""
    found = []
    for corner in corners:
        value = evaluation.figures.get(f"{rule.name}@{corner}")
        if value is None:
            return None
        found.append((margin_of(rule, value), corner, value))
    return min(found)


def margins_line(evaluation, spec):
    """Each row's margin over its limit at the worst corner, for the log."""
    corners = [corner.name for corner in spec.corners]
    shown = []
    for rule in constraints(spec, margin=1.0):
        worst = worst_row(evaluation, rule, corners)
        shown.append(f"{rule.name} " + ("not given" if worst is None
                                         else f"{worst[0] * 100:+.1f}% at {worst[1]}"))
    return "  margins over the limits: " + ", ".join(shown)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def deck(name, corner, design_spec, netlist_dir):
    """A signoff bench deck at a corner with nominal devices, runnable by
    the project's own runner."""
    header = models.corner_header(corner.process, corner.res, corner.cap)
    return bench.standalone_deck(name, corner, design_spec, netlist_dir, header,
                                 "run by jiago refine")


def bench_figures(name, folder):
    """Echoed numbers and the post's figures of one run folder."""
    found = post.Run(folder, LOG_NAME)
    figures = {}
    for key, text in found.echoed.items():
        try:
            figures[key] = float(text)
        except ValueError:
            continue
    figures.update(post.FIGURES[name](found))
    return figures


def simulate(result, design_spec, folder, command, workers=None, benches=BENCHES):
    """Write the sizing and netlists of a Result into folder and run every
    bench at every corner; returns figures by (bench, corner)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizing_path = folder / "sizing.toml"
    sizing_path.write_text(report.sizing_text(result, command))
    netlist_dir = folder / "netlist"
    netlist.write_all(sizing_path, netlist_dir)
    decks = {f"{name}_{corner.name}": deck(name, corner, design_spec, netlist_dir)
             for name in benches for corner in design_spec.corners}
    _, failures = run.run_each(decks, folder / "runs", workers)
    figures = {}
    for name in benches:
        for corner in design_spec.corners:
            key = f"{name}_{corner.name}"
            if key in failures:
                figures[(name, corner.name)] = failures[key]
                continue
            try:
                figures[(name, corner.name)] = bench_figures(name, folder / "runs" / key)
            except MeasureError as error:
                figures[(name, corner.name)] = error
    return figures


def evaluate(index, choices, tables, design_spec, folder, command, crossing_tables=(),
             workers=None):
    evaluation = Evaluation(index=index, choices=dict(choices))
    try:
        result = build(choices, tables, design_spec, crossing_tables)
    except Infeasible as error:
        evaluation.error = f"no design: {error.detail}"
        return evaluation
    evaluation.result = result
    evaluation.without_ccm_deg = min(min(values["cmfb_pm_deg"], values["cmfb_pm_preset_deg"])
                                     for values in result.without_ccm.values())
    try:
        figures = simulate(result, design_spec, folder, command, workers)
    except (sizing.SizingError, run.SimulationError) as error:
        evaluation.error = f"no runs: {error}"
        return evaluation
    return score(evaluation, figures, constraints(design_spec), sizing_corner(design_spec).name,
                 constraints(design_spec, MARGIN))


# ---------------------------------------------------------------------------
# Search
# ---------------------------------------------------------------------------
class _Spent(Exception):
    pass


def simplex(start):
    """The starting point and one step of SIMPLEX_STEP along each variable,
    inward where the start sits on its upper bound."""
    points = [np.zeros(len(VARIABLES))]
    for axis, variable in enumerate(VARIABLES):
        point = np.zeros(len(VARIABLES))
        high = variable.bounds(start[variable.name])[1]
        point[axis] = SIMPLEX_STEP if high >= SIMPLEX_STEP else -SIMPLEX_STEP
        points.append(point)
    return np.array(points)


def search(start, evaluate_point, evaluations=EVALUATIONS, echo=print, describe=None):
    """Nelder-Mead from `start` (values by name) until `evaluations` points
    have been evaluated or the simplex has shrunk. `evaluate_point(index,
    choices)` returns an Evaluation. A point that rounds to one already
    evaluated reuses it and is not counted again."""
    from scipy import optimize

    if evaluations < 1:
        raise RefineError(f"the count of evaluations must be at least 1, not {evaluations}")
    history, seen = [], {}

    def choices_at(scaled):
        values = dict(start)
        for variable, amount in zip(VARIABLES, scaled):
            values[variable.name] = variable.value(start[variable.name], amount)
        return values

    def objective(scaled):
        choices = choices_at(scaled)
        key = tuple(choices[name] for name in NAMES)
        if key in seen:
            return seen[key].objective
        if len(history) >= evaluations:
            raise _Spent()
        evaluation = evaluate_point(len(history), choices)
        history.append(evaluation)
        seen[key] = evaluation
        echo(summary_line(evaluation))
        best = best_of(history)
        if best is evaluation:
            echo(f"  accepted; predicted common-mode margin without Ccm "
                 f"{evaluation.without_ccm_deg:.1f} deg")
            if describe is not None:
                echo(describe(evaluation))
        return evaluation.objective

    bounds = [variable.bounds(start[variable.name]) for variable in VARIABLES]
    try:
        optimize.minimize(objective, np.zeros(len(VARIABLES)), method="Nelder-Mead",
                          bounds=bounds,
                          options={"initial_simplex": simplex(start), "maxfev": 50 * evaluations,
                                   "xatol": 1e-3, "fatol": 1e-6})
    except _Spent:
        pass
    return history, best_of(history)


def summary_line(evaluation, label=None):
    head = (label or f"evaluation {evaluation.index + 1}") + ": "
    if evaluation.error:
        return head + evaluation.error
    shown = [f"energy {evaluation.energy_pj:.2f} pJ" if math.isfinite(evaluation.energy_pj)
             else "energy not given", f"objective {evaluation.objective:.4f}"]
    short = [f"{key} {value * 100:.1f}%" for key, value in evaluation.violations.items() if value]
    if evaluation.feasible:
        shown.append("feasible")
    if short:
        shown.append("short: " + ", ".join(short))
    if evaluation.missing:
        shown.append(f"{len(evaluation.missing)} figures not given ("
                     + "; ".join(evaluation.missing[:3]) + ")")
    choices = ", ".join(f"{name} {evaluation.choices[name]:g}" for name in NAMES)
    return head + "; ".join(shown) + f"\n  {choices}"
