# ===========================================================================
# test_prediction.py
# Predicted figures against simulated ones
# ===========================================================================
import math
import shutil

import pytest

from jiago.checks import prediction
from jiago.checks.prediction import (BIAS_FIGURES, COMPARED, LOOP_FIGURES, RELATIVE,
                                     PredictionError, compare, error, load_predictions,
                                     loop_figures, miss_line, parse_figures)
from jiago.measure import MeasureError, Unstable
from jiago.post import StaticOff
from jiago.spice import run

CORNERS       = ("tt", "ss_hot", "ff_cold")
VOCM          = 0.9
FIRST_POLE_HZ = 1e3
STATIC_LOOP   = {"out_cm_err_mv_loop": 0.0, "out_diff_mv_loop": 0.0, "preset_loop": 0.0}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def predicted(cases):
    return load_predictions(cases / "prediction_nominal.toml")


def simulated_from(predicted, scale=None, bias=None, margin=None):
    """Simulated figures equal to the predictions, with figures scaled by
    p / s and phase margins moved by p - s in deg."""
    scale = scale or {}
    simulated = {}
    for corner, figures in predicted.items():
        values = {figure: value / scale.get((figure, corner), 1.0)
                  for figure, value in figures.items()}
        values["pm_deg"] -= (margin or {}).get(corner, 0.0)
        values.update({"out_cm_v": VOCM, "vocm_v": VOCM, "out_diff_mv": 0.0})
        values.update(STATIC_LOOP)
        values.update((bias or {}).get(corner, {}))
        simulated[corner] = values
    return simulated


def loop_lines(margin_deg, crossover_hz, unstable=False):
    """Both sides of a two-pole loop cut by the balanced probe: the first
    pole at 1 kHz, the second placed for the margin and the gain set for the
    crossover. Unstable turns the feedback positive."""
    second_hz = crossover_hz / math.tan(math.radians(180 - margin_deg)
                                        - math.atan(crossover_hz / FIRST_POLE_HZ))
    gain = abs((1 + 1j * crossover_hz / FIRST_POLE_HZ) * (1 + 1j * crossover_hz / second_hz))
    sign = 1 if unstable else -1
    lines = []
    for side, phase in (("p", ""), ("n", " 180")):
        lines += [f"gfirst{side} 0 first{side} gin{side} 0 1m",
                  f"rfirst{side} first{side} 0 1k",
                  f"cfirst{side} first{side} 0 {1 / (2e3 * math.pi * FIRST_POLE_HZ):.9e}",
                  f"gsecond{side} 0 second{side} first{side} 0 1m",
                  f"rsecond{side} second{side} 0 1k",
                  f"csecond{side} second{side} 0 {1 / (2e3 * math.pi * second_hz):.9e}",
                  f"esource{side} source{side} 0 second{side} 0 {sign * gain:.9e}",
                  f"rsource{side} source{side} xin{side} 1k",
                  f"vinj{side} gin{side} xin{side} dc 0 ac 0.5{phase}",
                  f"iinj{side} 0 xin{side} dc 0 ac 0{phase}"]
    return lines


PROBE_RUNS = [
    "ac dec 40 1 10g",
    "wrdata loop_voltage.txt v(xinp) v(xinn) v(ginp) v(ginn) i(vinjp) i(vinjn)",
    "alter @vinjp[acmag] = 0",
    "alter @vinjn[acmag] = 0",
    "alter @iinjp[acmag] = 0.5",
    "alter @iinjn[acmag] = 0.5",
    "ac dec 40 1 10g",
    "wrdata loop_current.txt v(xinp) v(xinn) v(ginp) v(ginn) i(vinjp) i(vinjn)",
]


def echo_deck(figures, probe=True, unstable=False):
    """A deck that echoes the figures and, with probe, writes the probe
    files of a loop with the figures' margin and crossover."""
    lines = ["* prediction echo bench", "r1 n1 0 1k"]
    if probe:
        lines += loop_lines(figures["pm_deg"], figures["loop_ugf_mhz"] * 1e6, unstable)
    lines += ["", ".control", "op"]
    lines += [f'echo "{name} = {value:.6e}"' for name, value in figures.items()
              if name not in LOOP_FIGURES]
    if probe:
        lines += PROBE_RUNS
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def echo_render(simulated, probe=True, unstable=()):
    return lambda corner: echo_deck(simulated[corner], probe, corner in unstable)


# ---------------------------------------------------------------------------
# Error and tolerance
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("p_over_s, passes", [
    (1.24, True), (1.26, False), (0.76, True), (0.74, False),
])
def test_tolerance_both_orders(predicted, p_over_s, passes):
    simulated = simulated_from(predicted, {("ugf_mhz", "ss_hot"): p_over_s})
    misses = compare(predicted, simulated, CORNERS)
    assert error(p_over_s, 1.0) == pytest.approx(abs(p_over_s - 1))
    if passes:
        assert misses == []
    else:
        assert [(miss.figure, miss.corner) for miss in misses] == [("ugf_mhz", "ss_hot")]
        assert misses[0].ratio == pytest.approx(p_over_s)


@pytest.mark.parametrize("p_over_s, passes", [
    (1.24, True), (1.26, False), (0.76, True), (0.74, False),
])
def test_crossover_tolerance_both_orders(predicted, p_over_s, passes):
    simulated = simulated_from(predicted, {("loop_ugf_mhz", "ff_cold"): p_over_s})
    misses = compare(predicted, simulated, CORNERS)
    if passes:
        assert misses == []
    else:
        assert [(miss.figure, miss.corner) for miss in misses] == [("loop_ugf_mhz", "ff_cold")]
        assert misses[0].ratio == pytest.approx(p_over_s)


@pytest.mark.parametrize("p_minus_s, passes", [
    (4.9, True), (5.1, False), (-4.9, True), (-5.1, False),
])
def test_margin_bound_both_orders(predicted, p_minus_s, passes):
    simulated = simulated_from(predicted, margin={"ss_hot": p_minus_s})
    misses = compare(predicted, simulated, CORNERS)
    if passes:
        assert misses == []
    else:
        assert [(miss.figure, miss.corner) for miss in misses] == [("pm_deg", "ss_hot")]
        assert misses[0].offset_deg == pytest.approx(p_minus_s)
        assert math.isnan(misses[0].error)
        assert f"difference {p_minus_s:+.1f} deg (bound 5 deg)" in miss_line(misses[0])


def test_margin_missing_from_simulation_is_a_miss(predicted):
    simulated = simulated_from(predicted)
    del simulated["tt"]["pm_deg"]
    misses = compare(predicted, simulated, CORNERS)
    assert [(miss.figure, miss.corner) for miss in misses] == [("pm_deg", "tt")]
    assert "difference unknown" in miss_line(misses[0])


@pytest.mark.parametrize("simulated_value", [0.0, -1.0, math.inf, math.nan])
def test_unusable_simulation_is_a_miss(simulated_value):
    assert error(1.0, simulated_value) == math.inf


def test_unusable_prediction_is_a_miss():
    assert error(math.nan, 1.0) == math.inf


# ---------------------------------------------------------------------------
# Output bias
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv, passes", [
    (9, True), (-9, True), (11, False), (-11, False),
])
def test_common_mode_bound(predicted, offset_mv, passes):
    bias = {"ff_cold": {"out_cm_v": VOCM + offset_mv / 1000}}
    misses = compare(predicted, simulated_from(predicted, bias=bias), CORNERS)
    if passes:
        assert misses == []
    else:
        assert [(miss.figure, miss.corner) for miss in misses] == [("out_cm_v", "ff_cold")]
        assert misses[0].offset_mv == pytest.approx(offset_mv)


@pytest.mark.parametrize("out_diff_mv, passes", [
    (9.9, True), (-9.9, True), (10.5, False), (-10.5, False),
])
def test_differential_bound(predicted, out_diff_mv, passes):
    bias = {"tt": {"out_diff_mv": out_diff_mv}}
    misses = compare(predicted, simulated_from(predicted, bias=bias), CORNERS)
    if passes:
        assert misses == []
    else:
        assert [(miss.figure, miss.corner) for miss in misses] == [("out_diff_mv", "tt")]


# ---------------------------------------------------------------------------
# Missing figures
# ---------------------------------------------------------------------------
def test_figure_missing_from_simulation_is_a_miss(predicted):
    simulated = simulated_from(predicted)
    del simulated["tt"]["sink_ua"]
    del simulated["ss_hot"]["vocm_v"]
    misses = compare(predicted, simulated, CORNERS)
    assert [(miss.figure, miss.corner) for miss in misses] == [("sink_ua", "tt"),
                                                               ("out_cm_v", "ss_hot")]
    assert math.isnan(misses[0].simulated) and math.isnan(misses[0].ratio)


def test_corner_missing_from_predictions_misses_every_figure(predicted):
    simulated = simulated_from(predicted)
    simulated["sf_hot"] = simulated["tt"]
    misses = compare(predicted, simulated, ("tt", "sf_hot"))
    assert [miss.figure for miss in misses] == [*RELATIVE, "pm_deg"]
    assert all(miss.corner == "sf_hot" and math.isnan(miss.predicted) for miss in misses)


# ---------------------------------------------------------------------------
# Predictions file
# ---------------------------------------------------------------------------
def test_predictions_read(predicted):
    assert sorted(predicted) == sorted(CORNERS)
    assert list(predicted["tt"]) == [*COMPARED, *LOOP_FIGURES]
    assert predicted["ff_cold"]["loop_ugf_mhz"] == 77.3612
    assert predicted["ss_hot"]["pm_deg"] == 82.3022
    assert predicted["ss_hot"]["gm_m1_us"] == 1089.34
    assert predicted["ff_cold"]["gm_mvb_us"] == 1287.07


def test_vbias_diode_compared_by_its_gm_alone():
    assert "gm_mvb_us" in COMPARED
    assert "ro_mvb_kohm" not in COMPARED
    assert not [figure for figure in COMPARED if "mca" in figure]


@pytest.mark.parametrize("name, words", [
    ("prediction_absent.toml",        ["not found"]),
    ("prediction_garbled.toml",       ["not valid TOML"]),
    ("prediction_no_nominal.toml",    ["no [nominal] table"]),
    ("prediction_lacks_figure.toml",  ["ss_hot", "gm_mvb_us"]),
    ("prediction_lacks_margin.toml",  ["tt", "pm_deg"]),
    ("prediction_not_number.toml",    ["tt", "gm_m1_us", "'n/a'"]),
    ("prediction_negative.toml",      ["tt", "ugf_mhz"]),
])
def test_unreadable_predictions(cases, name, words):
    with pytest.raises(PredictionError) as raised:
        load_predictions(cases / name)
    message = str(raised.value)
    assert name in message
    for word in words:
        assert word in message


# ---------------------------------------------------------------------------
# Bench output
# ---------------------------------------------------------------------------
def test_bench_output_read(cases):
    text = (cases / "prediction_bench.out").read_text()
    figures = parse_figures(text, COMPARED + BIAS_FIGURES)
    assert figures["gm_m1_us"] == 1234.0
    assert figures["gm_mvb_us"] == 1137.52
    assert figures["ugf_mhz"] == 139.795
    assert figures["slew_v_per_us"] == 49.6163
    assert figures["out_diff_mv"] == -0.32
    assert "cmfb_phase" not in figures


def test_failed_measure_raises(cases):
    text = (cases / "prediction_failed_measure.out").read_text()
    with pytest.raises(PredictionError, match="ugf_mhz"):
        parse_figures(text, COMPARED + BIAS_FIGURES)


@pytest.mark.parametrize("text, word", [
    ("gm_m1_us = 1.2e3\n",                    "ugf_mhz"),
    ("gm_m1_us = 1.2e3\nugf_mhz = nan\n",     "nan"),
    ("gm_m1_us = 1.2e3\nugf_mhz = \n",        "ugf_mhz"),
    ("gm_m1_us = 1.2e3\nugf_mhz = 5\nugf_mhz = 6\n", "twice"),
])
def test_unreadable_figures(text, word):
    with pytest.raises(PredictionError, match=word):
        parse_figures(text, ("gm_m1_us", "ugf_mhz"))


def test_repeated_figure_with_one_value():
    assert parse_figures("tail_ua=160\ntail_ua   =  1.6e2\n", ("tail_ua",)) == {"tail_ua": 160}


# ---------------------------------------------------------------------------
# Loop probe files
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def probed(predicted, tmp_path_factory):
    """The run folder of one echo deck with its probe, and its figures."""
    figures = simulated_from(predicted)["tt"]
    folder = tmp_path_factory.mktemp("probed")
    run.run(echo_deck(figures), folder)
    return folder, figures


def damaged_copy(probed, tmp_path, name, damage):
    folder = tmp_path / "run"
    shutil.copytree(probed[0], folder)
    path = folder / name
    if damage == "missing":
        path.unlink()
        return folder
    lines = path.read_text().splitlines()
    fields = lines[6].split()
    if damage == "cut":
        fields = fields[:-1]
    else:
        fields[4] = "0.4992O6e+00"
    lines[6] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return folder


def test_probe_gives_the_loop_of_the_deck(probed):
    folder, figures = probed
    found = loop_figures(folder)
    assert found["pm_deg"] == pytest.approx(figures["pm_deg"], abs=0.05)
    assert found["loop_ugf_mhz"] == pytest.approx(figures["loop_ugf_mhz"], rel=1e-3)


@pytest.mark.parametrize("name, damage, words", [
    ("loop_voltage.txt", "missing", ["loop_voltage.txt", "file not found"]),
    ("loop_current.txt", "missing", ["loop_current.txt", "file not found"]),
    ("loop_voltage.txt", "cut",     ["loop_voltage.txt", "line 7", "17 columns"]),
    ("loop_current.txt", "text",    ["loop_current.txt", "line 7", "non-numeric"]),
])
def test_unreadable_probe_file(probed, tmp_path, name, damage, words):
    folder = damaged_copy(probed, tmp_path, name, damage)
    with pytest.raises(MeasureError) as raised:
        loop_figures(folder)
    for word in words:
        assert word in str(raised.value)


def test_probe_of_a_copy_off_its_static_state(predicted, tmp_path):
    figures = simulated_from(predicted)["tt"] | {"out_diff_mv_loop": 12.0}
    run.run(echo_deck(figures), tmp_path)
    with pytest.raises(StaticOff, match="out_diff_mv_loop"):
        loop_figures(tmp_path)


def test_probe_of_positive_feedback(predicted, tmp_path):
    run.run(echo_deck(simulated_from(predicted)["tt"], unstable=True), tmp_path)
    with pytest.raises(Unstable, match="positive feedback"):
        loop_figures(tmp_path)


# ---------------------------------------------------------------------------
# Check end to end
# ---------------------------------------------------------------------------
def test_check_within_tolerance(cases, predicted, tmp_path, capsys):
    scale = {("ugf_mhz", "tt"): 1.24, ("gm_mvb_us", "ss_hot"): 0.76, ("sink_ua", "ff_cold"): 1.1,
             ("loop_ugf_mhz", "ss_hot"): 0.8}
    bias = {"ss_hot": {"out_cm_v": VOCM - 0.009, "out_diff_mv": 9.9}}
    margin = {"tt": 4.0, "ff_cold": -4.0}
    render = echo_render(simulated_from(predicted, scale, bias, margin))
    status = prediction.main(render, CORNERS, cases / "prediction_nominal.toml", tmp_path)
    output = capsys.readouterr().out
    assert status == 0
    assert "every figure within 25% at every corner, phase margin within 5 deg" in output
    assert "MISS" not in output
    assert "FAIL" not in output
    lines = output.splitlines()
    assert [line.split()[:2] for line in lines if line.startswith("pm_deg")] == [
        ["pm_deg", corner] for corner in CORNERS]
    assert "difference +4.0 deg" in next(line for line in lines if line.startswith("pm_deg  tt"))
    assert any(line.startswith("loop_ugf_mhz") for line in lines)
    for corner in CORNERS:
        assert (tmp_path / corner / "bench.out").is_file()


def test_check_one_figure_off(cases, predicted, tmp_path, capsys):
    render = echo_render(simulated_from(predicted, {("ro_m5_kohm", "ff_cold"): 1.3}))
    status = prediction.main(render, CORNERS, cases / "prediction_nominal.toml", tmp_path)
    output = capsys.readouterr().out
    misses = [line for line in output.splitlines() if line.startswith("MISS")]
    assert status == 1
    assert len(misses) == 1
    assert misses[0].startswith("MISS ro_m5_kohm at ff_cold: predicted 81.432")
    assert "ratio 1.300" in misses[0]
    assert "1 miss at 1 of 3 corners" in output


def test_check_margin_off(cases, predicted, tmp_path, capsys):
    render = echo_render(simulated_from(predicted, margin={"ss_hot": 6.0}))
    status = prediction.main(render, CORNERS, cases / "prediction_nominal.toml", tmp_path)
    output = capsys.readouterr().out
    misses = [line for line in output.splitlines() if line.startswith("MISS")]
    assert status == 1
    assert len(misses) == 1
    assert misses[0].startswith("MISS pm_deg at ss_hot: predicted 82.302")
    assert "difference +6.0 deg (bound 5 deg)" in misses[0]
    assert "1 miss at 1 of 3 corners" in output


def test_check_without_probe_files(cases, predicted, tmp_path, capsys):
    simulated = simulated_from(predicted)

    def render(corner):
        return echo_deck(simulated[corner], probe=corner != "ss_hot")

    status = prediction.main(render, CORNERS, cases / "prediction_nominal.toml", tmp_path)
    output = capsys.readouterr().out
    assert status == 1
    assert "check-prediction: FAIL: loop probe at ss_hot gives no margin" in output
    assert "loop_voltage.txt: file not found" in output
    assert "MISS pm_deg at ss_hot" in output
    assert "MISS loop_ugf_mhz at ss_hot" in output
    assert "MISS pm_deg at tt" not in output


def test_check_unstable_probe(cases, predicted, tmp_path, capsys):
    render = echo_render(simulated_from(predicted), unstable=("ff_cold",))
    status = prediction.main(render, CORNERS, cases / "prediction_nominal.toml", tmp_path)
    output = capsys.readouterr().out
    assert status == 1
    assert ("check-prediction: FAIL: loop probe at ff_cold gives no margin: unstable, "
            "positive feedback") in output
    assert "MISS pm_deg at ff_cold" in output


def test_check_reads_no_probe_file_of_an_earlier_run(cases, predicted, tmp_path, capsys):
    simulated = simulated_from(predicted)
    predictions = cases / "prediction_nominal.toml"
    assert prediction.main(echo_render(simulated), CORNERS, predictions, tmp_path) == 0
    assert (tmp_path / "tt" / "loop_voltage.txt").is_file()
    capsys.readouterr()

    status = prediction.main(echo_render(simulated, probe=False), CORNERS, predictions, tmp_path)
    output = capsys.readouterr().out
    assert status == 1
    for corner in CORNERS:
        assert f"FAIL: loop probe at {corner} gives no margin" in output


def test_check_figure_never_printed(cases, predicted, tmp_path, capsys):
    simulated = simulated_from(predicted)
    del simulated["tt"]["branch_ua"]
    status = prediction.main(echo_render(simulated), CORNERS,
                             cases / "prediction_nominal.toml", tmp_path)
    output = capsys.readouterr().out
    assert status == 1
    assert output.startswith("check-prediction: FAIL:")
    assert "branch_ua" in output


def test_check_broken_deck(cases, predicted, tmp_path, capsys):
    simulated = simulated_from(predicted)

    def render(corner):
        if corner == "ss_hot":
            return "* broken bench\nx1 n1 0 bench_missing\n.control\nop\n.endc\n.end\n"
        return echo_deck(simulated[corner])

    status = prediction.main(render, CORNERS, cases / "prediction_nominal.toml", tmp_path)
    output = capsys.readouterr().out
    assert status == 1
    assert "check-prediction: FAIL: run at ss_hot failed" in output
    assert "unknown subckt" in output
    assert "MISS gm_m1_us at ss_hot" in output
    assert "MISS gm_m1_us at tt" not in output


def test_check_without_predictions(cases, predicted, tmp_path, capsys):
    render = echo_render(simulated_from(predicted))
    status = prediction.main(render, CORNERS, cases / "prediction_absent.toml", tmp_path)
    assert status == 1
    assert "FAIL" in capsys.readouterr().out


def test_check_without_corners(cases, tmp_path):
    with pytest.raises(PredictionError):
        prediction.check(lambda corner: "", (), cases / "prediction_nominal.toml", tmp_path)
