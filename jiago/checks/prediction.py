# ===========================================================================
# prediction.py
# Predicted figures against batch ngspice
# ===========================================================================
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from jiago import measure, post
from jiago.bench import PREDICTION_PROBE
from jiago.measure import MeasureError
from jiago.spice import run
from jiago.spice.run import SimulationError

COMPARED = (
    "gm_m1_us", "gm_mt_us", "gm_m3_us", "gm_m5_us", "gm_m7_us", "gm_m9_us", "gm_mvb_us",
    "ro_m1_kohm", "ro_mt_kohm", "ro_m3_kohm", "ro_m5_kohm", "ro_m7_kohm", "ro_m9_kohm",
    "tail_ua", "branch_ua", "sink_ua",
    "ugf_mhz", "slew_v_per_us",
)
LOOP_FIGURES = ("loop_ugf_mhz", "pm_deg")
RELATIVE     = COMPARED + ("loop_ugf_mhz",)
BIAS_FIGURES = ("out_cm_v", "vocm_v", "out_diff_mv")
BOUND_MV     = 10
BOUND_DEG    = 5
TOLERANCE    = 0.25
PREDICTED    = "nominal"
LOOP_SUFFIX  = "_loop"
PROBE_KINDS  = ("voltage", "current")

ASSIGNMENT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER     = re.compile(rf"^{run.NUMBER}$")


class PredictionError(ValueError):
    pass


# Bias and margin misses carry their offset, in mV or deg, and no relative
# error.
@dataclass(frozen=True)
class Miss:
    figure: str
    corner: str
    predicted: float
    simulated: float
    ratio: float
    error: float
    offset_mv: float = math.nan
    offset_deg: float = math.nan


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def parse_figures(text, required):
    """Every `name = number` line of a bench output, by name."""
    figures = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            if name in required:
                raise PredictionError(f"figure {name} is {value!r}, not a number")
            continue
        number = float(value)
        if name in figures and figures[name] != number:
            raise PredictionError(f"figure {name} printed twice, as {figures[name]:g} "
                                  f"and {number:g}")
        figures[name] = number

    missing = [name for name in required if name not in figures]
    if missing:
        raise PredictionError(f"figures never printed: {', '.join(missing)}")
    return figures


def load_predictions(path):
    """The nominal design's compared figures, by corner."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: predictions file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PredictionError(f"{path}: not valid TOML ({error})") from None
    nominal = data.get(PREDICTED)
    if not isinstance(nominal, dict):
        raise PredictionError(f"{path}: no [{PREDICTED}] table")
    if not nominal:
        raise PredictionError(f"{path}: [{PREDICTED}] holds no corner")

    predictions = {}
    for corner, table in nominal.items():
        if not isinstance(table, dict):
            raise PredictionError(f"{path}: {PREDICTED}.{corner} is not a corner table")
        figures = {}
        for figure in COMPARED + LOOP_FIGURES:
            if figure not in table:
                raise PredictionError(f"{path}: corner {corner} lacks figure {figure}")
            value = table[figure]
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise PredictionError(f"{path}: corner {corner} figure {figure} is {value!r}, "
                                      f"not a finite positive number")
            figures[figure] = float(value)
        predictions[corner] = figures
    return predictions


def loop_figures(folder):
    """Phase margin and crossover of the bench's second copy, from the
    probe files and the static state that its run left in folder."""
    found = post.Run(folder, f"{run.BENCH}.out")
    post.static_state(found, LOOP_SUFFIX)
    frequency, loop_gain = post.probe_runs(found, PREDICTION_PROBE, 6, measure.differential)
    margin, crossover = measure.phase_margin(frequency, loop_gain)
    return {"pm_deg": margin, "loop_ugf_mhz": crossover / 1e6}


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
def error(predicted, simulated):
    """Relative error of a prediction against the simulation."""
    if not math.isfinite(predicted) or not math.isfinite(simulated) or simulated <= 0:
        return math.inf
    return abs(predicted / simulated - 1)


def ratio(predicted, simulated):
    if math.isnan(predicted) or math.isnan(simulated) or simulated == 0:
        return math.nan
    return predicted / simulated


def compare(predicted, simulated, corners):
    """Misses of the compared figures and the output bias at each corner."""
    misses = []
    for corner in corners:
        expected = predicted.get(corner, {})
        measured = simulated.get(corner, {})

        # compared figures
        for figure in RELATIVE:
            p = expected.get(figure, math.nan)
            s = measured.get(figure, math.nan)
            e = error(p, s)
            if not e <= TOLERANCE:
                misses.append(Miss(figure, corner, p, s, ratio(p, s), e))

        # phase margin
        p = expected.get("pm_deg", math.nan)
        s = measured.get("pm_deg", math.nan)
        if not abs(p - s) <= BOUND_DEG:
            misses.append(Miss("pm_deg", corner, p, s, ratio(p, s), math.nan,
                               offset_deg=p - s))

        # output common mode
        vocm   = measured.get("vocm_v", math.nan)
        out_cm = measured.get("out_cm_v", math.nan)
        offset = (out_cm - vocm) * 1000
        if not abs(offset) <= BOUND_MV:
            misses.append(Miss("out_cm_v", corner, vocm, out_cm, ratio(vocm, out_cm),
                               math.nan, offset))

        # differential output
        out_diff = measured.get("out_diff_mv", math.nan)
        if not abs(out_diff) <= BOUND_MV:
            misses.append(Miss("out_diff_mv", corner, 0.0, out_diff, ratio(0.0, out_diff),
                               math.nan, out_diff))
    return misses


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def value_text(value, digits=5):
    return "missing" if math.isnan(value) else f"{value:.{digits}g}"


def ratio_text(value):
    return "n/a" if math.isnan(value) else f"{value:.3f}"


def percent_text(value):
    return "inf" if not math.isfinite(value) else f"{100 * value:.1f}%"


def aligned(rows, left=1):
    """Rows of cells, the first `left` columns left-aligned and the rest right-aligned."""
    if not rows:
        return []
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) if column < left else cell.rjust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return lines


def miss_line(miss):
    line = (f"MISS {miss.figure} at {miss.corner}: predicted {value_text(miss.predicted)}, "
            f"simulated {value_text(miss.simulated)}, ratio {ratio_text(miss.ratio)}")
    if miss.figure in BIAS_FIGURES:
        offset = "unknown" if math.isnan(miss.offset_mv) else f"{miss.offset_mv:+.1f} mV"
        line += f", offset {offset} (bound {BOUND_MV} mV)"
    if miss.figure == "pm_deg":
        offset = "unknown" if math.isnan(miss.offset_deg) else f"{miss.offset_deg:+.1f} deg"
        line += f", difference {offset} (bound {BOUND_DEG} deg)"
    return line


def report(predicted, simulated, corners, misses):
    """Figure table, output bias per corner and the verdict."""
    lines = ["check-prediction: predicted / simulated (ratio) per corner, worst error last"]

    # figure table
    rows = [["figure", *corners, "worst"]]
    for figure in RELATIVE:
        row, worst = [figure], 0.0
        for corner in corners:
            p = predicted.get(corner, {}).get(figure, math.nan)
            s = simulated.get(corner, {}).get(figure, math.nan)
            row.append(f"{value_text(p)} / {value_text(s)} ({ratio_text(ratio(p, s))})")
            worst = max(worst, error(p, s))
        row.append(percent_text(worst))
        rows.append(row)
    lines += aligned(rows)
    lines.append("")

    # phase margin
    rows = []
    for corner in corners:
        p = predicted.get(corner, {}).get("pm_deg", math.nan)
        s = simulated.get(corner, {}).get("pm_deg", math.nan)
        rows.append(["pm_deg", corner, f"{value_text(p)} / {value_text(s)} deg",
                     "difference unknown" if math.isnan(p - s)
                     else f"difference {p - s:+.1f} deg",
                     f"bound {BOUND_DEG} deg"])
    lines += aligned(rows, left=2)
    lines.append("")

    # output bias
    rows = []
    for corner in corners:
        measured = simulated.get(corner, {})
        vocm     = measured.get("vocm_v", math.nan)
        out_cm   = measured.get("out_cm_v", math.nan)
        offset   = (out_cm - vocm) * 1000
        rows.append(["out_cm_v", corner, f"{value_text(out_cm)} V",
                     f"vocm_v {value_text(vocm)} V",
                     "offset unknown" if math.isnan(offset) else f"offset {offset:+.1f} mV",
                     f"bound {BOUND_MV} mV"])
    for corner in corners:
        out_diff = simulated.get(corner, {}).get("out_diff_mv", math.nan)
        rows.append(["out_diff_mv", corner, f"{value_text(out_diff)} mV", "", "",
                     f"bound {BOUND_MV} mV"])
    lines += aligned(rows, left=2)
    lines.append("")

    # verdict
    tolerance = f"{100 * TOLERANCE:g}%"
    if not misses:
        lines.append(f"check-prediction: every figure within {tolerance} at every corner, "
                     f"phase margin within {BOUND_DEG} deg")
    else:
        lines += [miss_line(miss) for miss in misses]
        missed_corners = sorted({miss.corner for miss in misses}, key=list(corners).index)
        noun = "miss" if len(misses) == 1 else "misses"
        lines.append(f"check-prediction: {len(misses)} {noun} at {len(missed_corners)} of "
                     f"{len(corners)} corners ({', '.join(missed_corners)}), "
                     f"tolerance {tolerance}, margin bound {BOUND_DEG} deg, "
                     f"bias bound {BOUND_MV} mV")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def check(render, corners, predictions_path, folder, workers=None):
    """Simulate each corner's bench and compare it with the predictions.

    A corner whose run fails keeps the figures it printed before failing;
    the rest are missing and so are misses, and so are the loop figures of
    a corner whose probe gives none. Returns the report, the misses and the
    failed runs and probes by corner."""
    corners = list(corners)
    if not corners:
        raise PredictionError("no corner to check")
    predicted = load_predictions(predictions_path)

    # probe files of an earlier run
    folder = Path(folder)
    for corner in corners:
        for kind in PROBE_KINDS:
            (folder / corner / f"{PREDICTION_PROBE}_{kind}.txt").unlink(missing_ok=True)

    decks = {corner: render(corner) for corner in corners}
    outputs, failed = run.run_each(decks, folder, workers)

    simulated, unprobed = {}, {}
    for corner in corners:
        out_path = folder / corner / f"{run.BENCH}.out"
        if corner in failed:
            printed = out_path.read_text() if out_path.is_file() else ""
            simulated[corner] = _printed_numbers(printed)
            continue
        try:
            simulated[corner] = parse_figures(outputs[corner], COMPARED + BIAS_FIGURES)
        except PredictionError as failure:
            raise PredictionError(f"{out_path}: {failure}") from None
        try:
            simulated[corner] |= loop_figures(folder / corner)
        except MeasureError as failure:
            unprobed[corner] = failure

    misses = compare(predicted, simulated, corners)
    text = report(predicted, simulated, corners, misses)
    for corner, failure in failed.items():
        text += f"check-prediction: FAIL: run at {corner} failed: {failure}\n"
    for corner, failure in unprobed.items():
        unstable = "unstable, " if isinstance(failure, measure.Unstable) else ""
        text += (f"check-prediction: FAIL: loop probe at {corner} gives no margin: "
                 f"{unstable}{failure}\n")
    return text, misses, failed | unprobed


def _printed_numbers(text):
    """Every figure a failed run printed as a number, first value kept."""
    found = {}
    for line in text.splitlines():
        match = ASSIGNMENT.match(line)
        if match and match.group(1) not in found and NUMBER.match(match.group(2)):
            value = float(match.group(2))
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def main(render, corners, predictions_path, folder):
    try:
        text, misses, failed = check(render, corners, predictions_path, folder)
    except (SimulationError, PredictionError) as failure:
        print(f"check-prediction: FAIL: {failure}")
        return 1
    print(text, end="")
    return 1 if misses or failed else 0
