# ===========================================================================
# search.py
# Search that sizes the amplifier for a spec
# ===========================================================================
import math
from dataclasses import dataclass, replace

from jiago.lookup import LookupRangeError
from jiago.spec import SpecError
from jiago.topologies.folded_cascode.bias import balance, operating_point, with_feed
from jiago.topologies.folded_cascode.design import (CASCODE_GM_IDS, CCM_LIMIT, CCM_STEP, CF_LIMIT,
                                                     CF_MIN, CF_START, CF_STEP, CM_ERROR_LIMIT,
                                                     CM_ERROR_SIGMAS,
                                                     LOAD_LENGTHS, PRESET_WIDTHS,
                                                     SATURATION_MARGIN, TAIL_CHAINS, TAIL_START,
                                                     TAIL_STEP,
                                                     VBIAS_FEEDS, Design, Infeasible, Targets,
                                                     add_switches, draft, snap_design,
                                                     switch_width)
from jiago.topologies.folded_cascode.figures import cm_error_sigma, figures, tail_halved


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
CASCODE_LENGTH = 0.5
ROWS = (
    # name            figure                 bound
    ("gain",              "gain_db",             "min"),
    ("ugf",               "ugf_hz",              "min"),
    ("pm",                "pm_deg",              "min"),
    ("cmfb_pm",           "cmfb_pm_deg",         "min"),
    ("settle",            "settle_s",            "max"),
    ("settle_input_step", "settle_input_step_s", "max"),
    ("idd",               "idd_a",               "max"),
    ("idd_off",           "idd_off_a",           "max"),
)


@dataclass
class Result:
    design: Design
    targets: Targets
    predictions: dict
    tail_halved: dict
    without_ccm: dict
    switch_width: float
    sizing_corner: str


def sizing_corner(spec):
    """The corner with the lowest supply, where headroom and speed bind."""
    return min(spec.corners, key=lambda corner: (corner.vdd, -corner.temp))


def _short(value, target, bound):
    """A figure short of its target; a figure that is not a number is short."""
    return not (value >= target) if bound == "min" else not (value <= target)


def _meets(values, targets, names):
    checks = {
        "ugf":     [("ugf_hz", "min")],
        "pm":      [("pm_deg", "min")],
        "settle":  [("settle_s", "max"), ("settle_input_step_s", "max")],
        "gain":    [("gain_db", "min")],
        "cmfb_pm": [("cmfb_pm_deg", "min")],
    }
    for name in names:
        for key, bound in checks[name]:
            if _short(values[key], getattr(targets, key), bound):
                return False
    return True


def _at_corners(design, tables, spec, ccm=None, loop_only=False):
    return {name: figures(design, table, spec, ccm, loop_only) for name, table in tables.items()}


def worst_corner(predictions, key, bound):
    """Name and figures of the worst corner: the least for a minimum, the
    greatest for a maximum, and before either any corner whose figure is
    not a number."""
    for item in predictions.items():
        if math.isnan(item[1][key]):
            return item
    pick = min if bound == "min" else max
    return pick(predictions.items(), key=lambda item: item[1][key])


def _worst(predictions, key, bound):
    return worst_corner(predictions, key, bound)[1][key]


def size(spec, tables, crossing_tables=()):
    """Size the amplifier for every corner of `spec`.

    `tables` maps each spec corner name to its Tables; `crossing_tables`
    are extra corners (such as ss_cold) that only the switches are held to."""
    targets = Targets.from_spec(spec)
    missing = [corner.name for corner in spec.corners if corner.name not in tables]
    if missing:
        raise ValueError(f"no gm/ID table for corner(s) {', '.join(missing)}")
    tables = {corner.name: tables[corner.name] for corner in spec.corners}
    reference = tables[sizing_corner(spec).name]

    def candidate(tail, load_length, cascode_gm_id, cf):
        lengths = {"load": load_length, "cascode": CASCODE_LENGTH}
        try:
            raw = draft(tail, lengths, cascode_gm_id, cf, 0.0, reference, spec)
        except LookupRangeError as error:
            raise Infeasible("headroom", None, f"no bias point at the sizing corner ({error})")
        return snap_design(raw)

    def evaluate(design, ccm=None, loop_only=False):
        try:
            return _at_corners(design, tables, spec, ccm, loop_only)
        except LookupRangeError as error:
            raise Infeasible("headroom", None, f"a device leaves the swept range ({error})")

    noise_limit = _noise_limit(spec)
    cf = _first_cf(candidate, evaluate, noise_limit)
    first = candidate(TAIL_START * 2, LOAD_LENGTHS[0], CASCODE_GM_IDS[0], cf)
    _check_bias(first, evaluate(first), spec)

    def search(cf):
        # shortest load length that meets every speed and gain target
        failures, best_gain = [], -math.inf
        for load_length in LOAD_LENGTHS:
            outcome, gain = _search_tail(candidate, evaluate, targets, load_length, cf, spec)
            if isinstance(outcome, Design):
                return outcome
            best_gain = max(best_gain, gain)
            failures.append((outcome, gain))

        # the gain is to blame only where no length reaches it at any speed;
        # where one does, what stops it there is named instead
        if best_gain == -math.inf:
            raise failures[0][0]
        if best_gain >= targets.gain_db:
            others = [failure for failure, _ in failures if failure.name != "dc_gain"]
            if others:
                raise others[0]
            raise Infeasible("phase_margin", None,
                             f"the gain target is reached only where the loop phase margin "
                             f"is under {targets.pm_deg:.1f} deg")
        raise Infeasible("dc_gain", best_gain,
                         f"{best_gain:.1f} dB at the longest allowed length, "
                         f"{targets.gain_db:.1f} dB needed")

    # Cs and Cf grow until the noise of one CDS sample meets its row; a
    # stretch row, so a miss at the largest Cf is reported, not raised
    while True:
        design = search(cf)
        noise = _worst(evaluate(design), "noise_v", "max")
        if noise_limit is None or noise <= noise_limit or cf + CF_STEP > CF_LIMIT + 1e-18:
            break
        cf += CF_STEP

    # the tail's reference chain and the vbias feed: the least supply whose
    # static common-mode error, systematic plus three sigma of the kit's
    # mismatch, stays within its limit at every corner; candidates are taken
    # in the order of their estimated supply, so the first that holds wins
    widened = {chain: redraft(design, reference, spec, tail_chain=chain) for chain in TAIL_CHAINS}
    order = sorted(((replace(widened[chain], vbias_feed=feed).supply_current(), chain, feed)
                    for chain in TAIL_CHAINS for feed in VBIAS_FEEDS))
    worst_error, chosen = math.inf, None
    for estimate, chain, feed in order:
        if estimate > targets.idd_a:
            break
        # the random part hardly moves with the diode's count, so a feed
        # that fails on it alone is passed over before it is balanced
        try:
            unbalanced = with_feed(widened[chain], tables, spec, feed)
            sigma = max(cm_error_sigma(unbalanced, operating_point(unbalanced, table, spec))
                        for table in tables.values())
        except LookupRangeError:
            continue
        if CM_ERROR_SIGMAS * sigma > CM_ERROR_LIMIT:
            worst_error = min(worst_error, CM_ERROR_SIGMAS * sigma)
            continue
        try:
            trial = balance(widened[chain], tables, spec, feed)
            error = max(_static_error(trial, table, spec) for table in tables.values())
        except LookupRangeError:
            continue
        worst_error = min(worst_error, error)
        if error > CM_ERROR_LIMIT:
            continue
        # a wider chain moves the bpr finger, so its copies and the tail
        # current move too, and every row is held again
        predictions = evaluate(trial)
        worst = {key: _worst(predictions, key, bound) for key, bound in (
            ("ugf_hz", "min"), ("pm_deg", "min"), ("gain_db", "min"),
            ("settle_s", "max"), ("settle_input_step_s", "max"))}
        if _meets(worst, targets, ("ugf", "pm", "gain", "settle")) \
                and _worst(predictions, "idd_a", "max") <= targets.idd_a:
            chosen = trial
            break
    if chosen is None:
        raise Infeasible("cmfb_margin", worst_error,
                         f"the static output common-mode error is {worst_error * 1e3:.1f} mV at "
                         f"best with three sigma of mismatch within the budget, "
                         f"{CM_ERROR_LIMIT * 1e3:.0f} mV allowed, or no bias width that holds it "
                         f"keeps every row")
    design = chosen

    # Ccm only where a clocked state needs it, since it slows the preset loop
    for steps in range(int(round(CCM_LIMIT / CCM_STEP)) + 1):
        trial = choose_preset(replace(design, ccm=round(steps * CCM_STEP, 18)), tables, spec,
                              targets)
        margins = _state_margins(evaluate(trial))
        if min(margins.values()) >= targets.cmfb_pm_deg:
            design = trial
            break
        if margins["preset"] < targets.cmfb_pm_deg:
            raise Infeasible("cmfb_margin", margins["preset"],
                             f"the preset state keeps {margins['preset']:.1f} deg with Ccm = "
                             f"{steps * CCM_STEP * 1e15:.0f} fF at the widest preset switch, "
                             f"{targets.cmfb_pm_deg:.1f} deg needed")
    else:
        raise Infeasible("cmfb_margin", min(margins.values()),
                         f"{min(margins.values()):.1f} deg with Ccm up to "
                         f"{CCM_LIMIT * 1e12:.1f} pF, {targets.cmfb_pm_deg:.1f} deg needed")
    return complete(design, tables, spec, crossing_tables)


def _static_error(design, table, spec):
    """Systematic output common-mode error plus three sigma of mismatch."""
    bias = operating_point(design, table, spec)
    return abs(bias.currents["cm_error"]) + CM_ERROR_SIGMAS * cm_error_sigma(design, bias)


def redraft(design, reference, spec, **changes):
    """The design drafted again from its own choices with some changed."""
    choices = design.choices
    keywords = {"branch_ratio": choices["branch_ratio"], "cc": design.cc,
                "vbias_feed": design.vbias_feed, "tail_chain": design.tail_chain}
    keywords.update(changes)
    try:
        raw = draft(design.tail, choices["lengths"], choices["cascode_gm_id"], design.cf,
                    design.ccm, reference, spec, **keywords)
    except LookupRangeError as error:
        raise Infeasible("headroom", None, f"no bias point at the sizing corner ({error})")
    return snap_design(raw)


def _state_margins(predictions):
    """Worst-corner margin of each common-mode loop state."""
    states = next(iter(predictions.values()))["cmfb"]
    return {state: min(values["cmfb"][state]["pm_deg"] for values in predictions.values())
            for state in states}


def choose_preset(design, tables, spec, targets):
    """The least preset switch width that keeps the preset state's margin
    at its target at every corner, or the widest where none does. The
    common-mode row cmfb_pm and the project's own row for the preset state
    have the same limit, so one target serves both."""
    for width in PRESET_WIDTHS:
        trial = add_switches(design, design.devices.get("switch_n", design.devices["cr_n"]).width,
                             width)
        predictions = _at_corners(trial, tables, spec)
        if _state_margins(predictions)["preset"] >= targets.cmfb_pm_deg:
            return trial
    return trial


def complete(design, tables, spec, crossing_tables=()):
    """Switches, predictions and faulted figures of a design whose amplifier
    devices and Ccm are chosen."""
    tables = {corner.name: tables[corner.name] for corner in spec.corners}

    def evaluate(design, ccm=None):
        try:
            return _at_corners(design, tables, spec, ccm)
        except LookupRangeError as error:
            raise Infeasible("headroom", None, f"a device leaves the swept range ({error})")

    predictions = evaluate(design)
    taus = {name: 1.0 / (2 * math.pi * values["loop_ugf_hz"]) for name, values in predictions.items()}
    every_table = list(tables.values()) + list(crossing_tables)
    switch = switch_width(every_table, spec, design.cs, taus, taus[sizing_corner(spec).name])
    if "preset_n" not in design.devices:
        design = choose_preset(design, tables, spec, Targets.from_spec(spec))
    design = add_switches(design, switch, design.devices["preset_n"].width)
    predictions = evaluate(design)
    return Result(design=design, targets=Targets.from_spec(spec), predictions=predictions,
                  tail_halved=evaluate(tail_halved(design)),
                  without_ccm=evaluate(design, 0.0),
                  switch_width=switch, sizing_corner=sizing_corner(spec).name)


def _noise_limit(spec):
    try:
        return spec.row("noise")[1] * 1e-6
    except SpecError:
        return None


def _first_cf(candidate, evaluate, noise_limit):
    """Least Cf whose noise, on a first draft, meets the noise row."""
    if noise_limit is None:
        return CF_START
    cf = CF_MIN
    while cf + CF_STEP <= CF_LIMIT + 1e-18:
        draft_design = candidate(TAIL_START * 2, LOAD_LENGTHS[0], CASCODE_GM_IDS[0], cf)
        if _worst(evaluate(draft_design), "noise_v", "max") <= noise_limit:
            return cf
        cf += CF_STEP
    return cf


def _search_tail(candidate, evaluate, targets, load_length, cf, spec):
    """Least tail current that meets UGF, phase margin, gain and settling at
    one load length; otherwise the Infeasible that names what failed first.
    Also returns the best gain of any design that met the UGF target."""
    best_ugf, best_gain = 0.0, -math.inf
    ugf_met = pm_met = gain_met = False
    blocked, fitted = None, False
    tail = TAIL_START
    while True:
        if candidate(tail, load_length, CASCODE_GM_IDS[0], cf).supply_current() > targets.idd_a:
            break
        for cascode_gm_id in CASCODE_GM_IDS:
            design = candidate(tail, load_length, cascode_gm_id, cf)
            predictions = evaluate(design, loop_only=True)
            # a cascode bias that leaves no headroom is never chosen
            problem = _bias_problem(predictions, spec)
            if problem:
                blocked = problem
                continue
            fitted = True
            worst = {key: _worst(predictions, key, bound) for key, bound in (
                ("ugf_hz", "min"), ("pm_deg", "min"), ("gain_db", "min"),
                ("settle_s", "max"), ("settle_input_step_s", "max"))}
            best_ugf = max(best_ugf, worst["ugf_hz"])
            if not _meets(worst, targets, ("ugf",)):
                continue
            ugf_met = True
            best_gain = max(best_gain, worst["gain_db"])
            if not _meets(worst, targets, ("pm",)):
                continue
            pm_met = True
            if not _meets(worst, targets, ("gain",)):
                continue
            gain_met = True
            if _meets(worst, targets, ("settle",)):
                return design, best_gain
        tail *= TAIL_STEP

    budget = f"{targets.idd_a * 1e6:.0f} uA"
    if not fitted and blocked:
        failure = blocked
    elif not ugf_met:
        failure = Infeasible("current_budget", best_ugf,
                             f"UGF reaches {best_ugf / 1e6:.1f} MHz within {budget}, "
                             f"{targets.ugf_hz / 1e6:.1f} MHz needed")
    elif not pm_met:
        failure = Infeasible("phase_margin", None,
                             f"no cascode bias keeps the loop phase margin above "
                             f"{targets.pm_deg:.1f} deg at the needed crossover")
    elif not gain_met:
        failure = Infeasible("dc_gain", best_gain,
                             f"{best_gain:.1f} dB at L = {load_length} um with the phase margin "
                             f"met, {targets.gain_db:.1f} dB needed")
    else:
        failure = Infeasible("settling", None,
                             f"slewing and linear settling exceed {targets.settle_s * 1e9:.1f} ns "
                             f"within {budget}")
    return failure, best_gain


def _check_bias(design, predictions, spec):
    """Input range and headroom at every corner, before any speed target."""
    problem = _bias_problem(predictions, spec)
    if problem:
        raise problem


def _bias_problem(predictions, spec):
    """The Infeasible that a design's bias would raise, or None."""
    swing = max(spec.step_v, spec.closed_loop_gain * spec.input_range.pixel_difference_max_v) / 2
    for name, values in predictions.items():
        saturation = values["saturation"]
        # the tail's diode and replica follow vcmi as the tail and pair do
        entry = min(saturation[device] for device in ("mt", "m1", "mbt", "mr"))
        if entry < SATURATION_MARGIN:
            return Infeasible("input_range", spec.input_range.vcmi_v,
                              f"vcmi = {spec.input_range.vcmi_v:g} V leaves the tail, the pair "
                              f"or the tail's replica with {entry * 1e3:.0f} mV above saturation "
                              f"at corner {name}")
        room = min(saturation["m5"], saturation["m7"]) - swing
        # the preset holds the outputs near vdd - 1 V, so the NMOS
        # cascode must keep its margin there too
        others = min(saturation[device] for device in ("m3", "m9", "m7_preset"))
        if room < SATURATION_MARGIN or others < SATURATION_MARGIN:
            return Infeasible("headroom", values["voltages"]["vdd"],
                              f"a swing of {swing:g} V a side leaves "
                              f"{min(room, others) * 1e3:.0f} mV of saturation margin at "
                              f"corner {name}")
    return None
