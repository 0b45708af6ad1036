# ===========================================================================
# test_prediction.py
# Predicted figures against simulated ones
# ===========================================================================
import math

import pytest

from jiago.checks import prediction
from jiago.checks.prediction import (BIAS_FIGURES, COMPARED, PredictionError, compare, error,
                                     load_predictions, parse_figures)

CORNERS = ("tt", "ss_hot", "ff_cold")
VOCM    = 0.9


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def predicted(cases):
    return load_predictions(cases / "prediction_nominal.toml")


def simulated_from(predicted, scale=None, bias=None):
    """Simulated figures equal to the predictions, with figures scaled by p / s."""
    scale = scale or {}
    simulated = {}
    for corner, figures in predicted.items():
        values = {figure: value / scale.get((figure, corner), 1.0)
                  for figure, value in figures.items()}
        values.update({"out_cm_v": VOCM, "vocm_v": VOCM, "out_diff_mv": 0.0})
        values.update((bias or {}).get(corner, {}))
        simulated[corner] = values
    return simulated


def echo_deck(figures):
    lines = ["* prediction echo bench", "r1 n1 0 1k", "", ".control", "op"]
    lines += [f'echo "{name} = {value:.6e}"' for name, value in figures.items()]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def echo_render(simulated):
    return lambda corner: echo_deck(simulated[corner])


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
    assert [miss.figure for miss in misses] == list(COMPARED)
    assert all(miss.corner == "sf_hot" and math.isnan(miss.predicted) for miss in misses)


# ---------------------------------------------------------------------------
# Predictions file
# ---------------------------------------------------------------------------
def test_predictions_read(predicted):
    assert sorted(predicted) == sorted(CORNERS)
    assert list(predicted["tt"]) == list(COMPARED)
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
# Check end to end
# ---------------------------------------------------------------------------
def test_check_within_tolerance(cases, predicted, tmp_path, capsys):
    scale = {("ugf_mhz", "tt"): 1.24, ("gm_mvb_us", "ss_hot"): 0.76, ("sink_ua", "ff_cold"): 1.1}
    bias = {"ss_hot": {"out_cm_v": VOCM - 0.009, "out_diff_mv": 9.9}}
    render = echo_render(simulated_from(predicted, scale, bias))
    status = prediction.main(render, CORNERS, cases / "prediction_nominal.toml", tmp_path)
    output = capsys.readouterr().out
    assert status == 0
    assert "every figure within 25% at every corner" in output
    assert "MISS" not in output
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
