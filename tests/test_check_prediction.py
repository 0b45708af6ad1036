# ===========================================================================
# test_check_prediction.py
# Prediction bench on the rendered cds_amp_probe
# ===========================================================================
import math
import os
import subprocess
import sys
import tomllib

import pytest

from jiago import bench, post, sizing
from jiago.checks import prediction
from jiago.spice import models, run

CORNER = "tt"


@pytest.fixture(scope="module")
def corner(design_spec):
    return next(item for item in design_spec.corners if item.name == CORNER)


@pytest.fixture(scope="module")
def deck(corner, design_spec, default_sizing_path, netlist_dir):
    return bench.render_prediction(corner, design_spec, default_sizing_path, netlist_dir)


@pytest.fixture(scope="module")
def simulated(deck, tmp_path_factory):
    folder = tmp_path_factory.mktemp("prediction_run")
    text = run.run(deck, folder)
    figures = prediction.parse_figures(text, prediction.COMPARED + prediction.BIAS_FIGURES)
    return figures | prediction.loop_figures(folder)


@pytest.fixture(scope="module")
def predicted(repository):
    with (repository / "designs" / "cds_amp" / "predictions.toml").open("rb") as handle:
        return tomllib.load(handle)["nominal"][CORNER]


def output_capacitance(table, design_spec):
    """Load, Cf in series with Cs, and Cc, from the sizing; the transistor
    junctions on the outputs are left out, so this is a low estimate."""
    units = sizing.capacitors(table)
    cs, cf, cc = (units[name].farads for name in ("cs", "cf", "cc"))
    return design_spec.load_per_side_pf * 1e-12 + cf * cs / (cf + cs) + cc


# ---------------------------------------------------------------------------
# Hand calculation at one point
# ---------------------------------------------------------------------------
def test_slew_rate_against_hand_calculation(simulated, default_sizing_path, design_spec):
    """A full slew moves half the tail current into each side's load."""
    c_out = output_capacitance(sizing.load(default_sizing_path), design_spec)
    hand = simulated["tail_ua"] * 1e-6 / (2 * c_out) * 1e-6
    assert simulated["slew_v_per_us"] / hand == pytest.approx(1.0, abs=0.2)


def test_gbw_against_hand_calculation(simulated, default_sizing_path, design_spec):
    c_out = output_capacitance(sizing.load(default_sizing_path), design_spec)
    hand = simulated["gm_m1_us"] * 1e-6 / (2 * math.pi * c_out) * 1e-6
    assert simulated["ugf_mhz"] / hand == pytest.approx(1.0, abs=0.2)


def test_bias_is_inside_its_bound(simulated):
    assert abs(simulated["out_cm_v"] - simulated["vocm_v"]) * 1e3 <= prediction.BOUND_MV
    assert abs(simulated["out_diff_mv"]) <= prediction.BOUND_MV


# ---------------------------------------------------------------------------
# DC path at a fixed level
# ---------------------------------------------------------------------------
def test_fixed_level_at_cmc_fails_the_bound(deck, repository, tmp_path):
    """cmc held at vbias instead of the charge-balance law leaves the common
    mode loop open at DC, and the output common mode runs away."""
    lines = deck.splitlines()
    law = [index for index, line in enumerate(lines) if line.startswith("bcmlaw ")]
    assert len(law) == 1
    lines[law[0]] = "bcmlaw cmlaw 0 v = v(xdut.vbias)"
    fixed = "\n".join(lines) + "\n"

    predictions = repository / "designs" / "cds_amp" / "predictions.toml"
    text, misses, _ = prediction.check(lambda corner: fixed, [CORNER], predictions, tmp_path)
    bias = [miss for miss in misses if miss.figure == "out_cm_v"]
    assert len(bias) == 1
    assert abs(bias[0].offset_mv) > prediction.BOUND_MV
    assert "MISS out_cm_v at tt" in text


def test_law_at_cmc_passes_the_bound(deck, repository, tmp_path):
    predictions = repository / "designs" / "cds_amp" / "predictions.toml"
    _, misses, failed = prediction.check(lambda corner: deck, [CORNER], predictions, tmp_path)
    assert not failed
    assert not [miss for miss in misses if miss.figure in ("out_cm_v", "out_diff_mv")]


# ---------------------------------------------------------------------------
# Common-mode offset of the bias network
# ---------------------------------------------------------------------------
def test_common_mode_offset_against_simulation(simulated, predicted):
    """With the charge-balance law at cmc, the output common mode sits off
    vocm by exactly the cmc - vbias that the bias network needs."""
    offset_mv = (simulated["out_cm_v"] - simulated["vocm_v"]) * 1e3
    assert offset_mv == pytest.approx(predicted["cm_error_mv"], abs=1.0)


# ---------------------------------------------------------------------------
# Differential loop
# ---------------------------------------------------------------------------
def test_loop_against_prediction(simulated, predicted):
    assert abs(predicted["pm_deg"] - simulated["pm_deg"]) <= prediction.BOUND_DEG
    assert prediction.error(predicted["loop_ugf_mhz"],
                            simulated["loop_ugf_mhz"]) <= prediction.TOLERANCE


def test_loop_against_signoff_loop_bench(simulated, corner, design_spec, netlist_dir, tmp_path):
    """The second copy of the prediction bench and its probe give the loop
    of signoff's own loop bench."""
    header = models.corner_header(corner.process, corner.res, corner.cap)
    run.run(bench.standalone_deck("loop", corner, design_spec, netlist_dir, header,
                                  "signoff's loop bench"), tmp_path)
    signoff = post.loop_figures(post.Run(tmp_path, f"{run.BENCH}.out"))
    assert simulated["pm_deg"] == pytest.approx(signoff["pm_deg"], abs=0.05)
    assert simulated["loop_ugf_mhz"] == pytest.approx(signoff["ugf_mhz"], rel=1e-3)


def test_cli_fails_on_a_kit_that_is_not_there(repository, tmp_path):
    """A bench that cannot load its models is a failure, not a crash."""
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    run_cli = subprocess.run([sys.executable, "-m", "jiago.cli", "check-prediction",
                              "--out", str(tmp_path / "out")],
                             cwd=repository, capture_output=True, text=True, env=environment)
    assert run_cli.returncode == 1
    assert "check-prediction: FAIL:" in run_cli.stdout + run_cli.stderr
    assert "Traceback" not in run_cli.stderr
