# ===========================================================================
# test_mismatch.py
# Mismatch sigmas against the kit and a Monte Carlo
# ===========================================================================
import math
import re
import statistics
from dataclasses import dataclass

import pytest

from jiago import mismatch, sizing
from jiago.mismatch import Matching, MismatchError
from jiago.spice import models, run

MODELS     = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
SUPPLY     = 1.8
DRAIN      = 0.9
SAMPLES    = 60
SEED       = 1
# Sample sigma of 60 draws spreads by 9 % (one sigma), so 25 % keeps the
# fixed seed clear of a chance miss and still fails a factor of 2 or sqrt(2).
TOLERANCE  = 0.25

# Threshold sigmas in V, written out from the kit's formula
HAND_SIGMAS = (
    ("pfet_01v8",     3.0,  0.5,  1, 5.856e-3 / math.sqrt(1.5)),
    ("pfet_01v8",     3.0,  0.5,  4, 5.856e-3 / math.sqrt(6.0)),
    ("nfet_01v8_lvt", 3.0,  0.5,  1, 5.456e-3 / math.sqrt(1.5)),
    ("pfet_01v8_lvt", 1.0,  0.35, 2, 1.089e-2 / math.sqrt(0.7)),
    ("nfet_01v8",     7.0,  8.0,  1, 3.356e-3 / math.sqrt(56.0)),
    ("nfet_01v8",     3.0,  0.5,  1, 3.356e-3 / math.sqrt(1.5)
                                     * (0.064 / 0.5 + 0.992) * (0.245 / 3.0 + 0.965)
                                     * (0.056 / 1.5 + 0.999)),
    ("nfet_01v8",     0.42, 0.15, 1, 3.356e-3 / math.sqrt(0.063)
                                     * (0.064 / 0.15 + 0.992) * (0.245 / 0.42 + 0.965)
                                     * (0.056 / 0.063 + 0.999)),
)


# ---------------------------------------------------------------------------
# Sigmas
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("model, width, length, fingers, expected", HAND_SIGMAS)
def test_threshold_sigma_follows_kit_formula(model, width, length, fingers, expected):
    found = mismatch.threshold_sigma(model, width, length, fingers)
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("model", MODELS)
def test_fingers_scale_by_inverse_root(model):
    single = mismatch.threshold_sigma(model, 2.0, 0.5, 1)
    assert mismatch.threshold_sigma(model, 2.0, 0.5, 4) == pytest.approx(single / 2, rel=1e-12)
    assert mismatch.threshold_sigma(model, 2.0, 0.5, 9) == pytest.approx(single / 3, rel=1e-12)


def test_pfet_matches_worse_than_nfet():
    nfet = mismatch.threshold_sigma("nfet_01v8", 7.0, 8.0, 1)
    pfet = mismatch.threshold_sigma("pfet_01v8", 7.0, 8.0, 1)
    assert pfet / nfet == pytest.approx(5.856 / 3.356)


@pytest.mark.parametrize("model", MODELS)
def test_kit_draws_no_beta(model):
    assert mismatch.beta_sigma(model, 3.0, 0.5, 1) == 0.0


def test_current_sigma_is_gm_id_times_threshold():
    threshold = mismatch.threshold_sigma("pfet_01v8", 3.0, 0.5, 4)
    assert mismatch.current_sigma("pfet_01v8", 3.0, 0.5, 4, 12.0) == pytest.approx(12.0 * threshold)


def test_current_sigma_adds_beta_in_power(monkeypatch):
    monkeypatch.setitem(mismatch.MATCHING[mismatch.KIT], "nfet_01v8_lvt",
                        Matching(3e-3, beta=4e-2))
    # 3 mV and 4 % over 1 um2, at gm/ID 10: 3 % and 4 % give 5 %
    assert mismatch.current_sigma("nfet_01v8_lvt", 1.0, 1.0, 1, 10.0) == pytest.approx(0.05)


def test_device_sigmas():
    device = sizing.Device("m1", "pfet_01v8", 3.0, 0.5, 4)
    assert mismatch.device_sigmas(device) == mismatch.sigmas("pfet_01v8", 3.0, 0.5, 4)


# ---------------------------------------------------------------------------
# Refused arguments
# ---------------------------------------------------------------------------
def test_unknown_kit_raises():
    with pytest.raises(MismatchError, match="nokit"):
        mismatch.threshold_sigma("nfet_01v8", 3.0, 0.5, 1, kit_name="nokit")


def test_unknown_model_raises():
    with pytest.raises(MismatchError, match="nfet_nokit"):
        mismatch.current_sigma("nfet_nokit", 3.0, 0.5, 1, 10.0)


@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, True, "3"])
@pytest.mark.parametrize("name", ["width", "length", "fingers"])
def test_size_not_positive_raises(name, value):
    size = {"width": 3.0, "length": 0.5, "fingers": 1, name: value}
    with pytest.raises(MismatchError, match=name):
        mismatch.sigmas("nfet_01v8", **size)


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_gm_id_not_positive_raises(value):
    with pytest.raises(MismatchError, match="gm_id"):
        mismatch.current_sigma("nfet_01v8", 3.0, 0.5, 1, value)


# ---------------------------------------------------------------------------
# Constants against the kit's model files
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def continuous(pdk_root):
    return pdk_root / "sky130A" / "libs.tech" / "combined" / "continuous"


def subcircuit(text, model):
    match = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s.*?^\.model", text, re.S | re.M)
    assert match, f"no subcircuit sky130_fd_pr__{model}"
    return match[0]


@pytest.mark.parametrize("model", MODELS)
def test_matching_constant_is_kit_value(continuous, model):
    text = (continuous / "models_global.spice").read_text()
    found = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*(\S+)", text, re.M)
    assert found, f"no sw_mm_vth0 of {model}"
    assert mismatch.MATCHING[mismatch.KIT][model].threshold == float(found[1])


@pytest.mark.parametrize("model", MODELS)
def test_kit_varies_delvto_only(continuous, model):
    text = subcircuit((continuous / "models_fet.spice").read_text(), model)
    drawn = [line for line in text.splitlines()
             if "MC_MM_SWITCH" in line and not line.lstrip().startswith("*")]
    draw = (f"sw_mm_vth0_sky130_fd_pr__{model}*mismatch_factor*MC_MM_SWITCH"
            f"*AGAUSS(0,1.0,1)/sqrt(l*w*mult)")

    assert len(drawn) == 1
    assert draw in drawn[0]
    if model == "nfet_01v8":
        assert drawn[0].split()[1] == "swx_vth"
        assert "swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)" in text
    else:
        assert drawn[0].split()[1] == "delvto"


def test_mismatch_section_switches_draw_on(pdk_root):
    parameters = [line for line in models.corner_header("tt_mm").splitlines()
                  if line.startswith(".param")]
    assert ".param MC_MM_SWITCH=1" in parameters
    assert f".param mismatch_factor={mismatch.MISMATCH_FACTOR:g}" in parameters


# ---------------------------------------------------------------------------
# Monte Carlo of single devices at tt_mm
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Group:
    model: str
    width: float
    length: float
    fingers: int
    gate_source: float

    @property
    def name(self):
        return f"{self.model}_{self.width:g}x{self.length:g}x{self.fingers}"


# Each instance draws its own delvto, so one run holds all the samples; a
# repeat loop with reset would keep the first draw. SMALL_NFET checks the
# size scaling of nfet_01v8, 4.1 times there, and is too far from small
# signal for a current check.
NFET       = Group("nfet_01v8",     3.0,  0.5,  1, 0.7)
PFET       = Group("pfet_01v8",     3.0,  0.5,  4, 0.9)
SMALL_NFET = Group("nfet_01v8",     0.42, 0.15, 1, 0.9)
NFET_LVT   = Group("nfet_01v8_lvt", 3.0,  0.5,  1, 0.7)
PFET_LVT   = Group("pfet_01v8_lvt", 3.0,  0.5,  4, 0.7)
GROUPS     = (NFET, PFET, SMALL_NFET, NFET_LVT, PFET_LVT)

# ln I moves by 0.99 to 1.00 of gm/ID per volt of delvto in nfet_01v8,
# pfet_01v8 and nfet_01v8_lvt
SLOPE_TOLERANCE = 0.03


def instance(group, index):
    return f"m.x{group.name}_{index}.msky130_fd_pr__{group.model}"


def monte_carlo_deck():
    lines = ["* single-device mismatch at tt_mm", models.corner_header("tt_mm").rstrip(),
             f".option seed={SEED}", f"vsupply supply 0 {SUPPLY}"]
    printed = []
    for group in GROUPS:
        pfet = group.model.startswith("p")
        gate = SUPPLY - group.gate_source if pfet else group.gate_source
        drain = SUPPLY - DRAIN if pfet else DRAIN
        source = "supply" if pfet else "0"
        lines += [f"vg_{group.name} g_{group.name} 0 {gate:g}",
                  f"vd_{group.name} d_{group.name} 0 {drain:g}"]
        for index in range(SAMPLES):
            node = f"d_{group.name}_{index}"
            lines += [f"vi_{group.name}_{index} d_{group.name} {node} 0",
                      f"x{group.name}_{index} {node} g_{group.name} {source} {source} "
                      f"sky130_fd_pr__{group.model} W={group.width:g} L={group.length:g} "
                      f"mult={group.fingers} m={group.fingers}"]
            device = instance(group, index)
            printed += [f"print i(vi_{group.name}_{index}) @{device}[gm] @{device}[delvto]"]
    lines += [".control", "op", *printed, ".endc", ".end", ""]
    return "\n".join(lines)


def printed_value(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def samples(pdk_root, tmp_path_factory):
    """Drain current, gm and delvto of each instance, by group."""
    text = run.run(monte_carlo_deck(), tmp_path_factory.mktemp("mismatch"))
    found = {}
    for group in GROUPS:
        rows = []
        for index in range(SAMPLES):
            device = instance(group, index)
            rows.append((abs(printed_value(text, f"i(vi_{group.name}_{index})")),
                         printed_value(text, f"@{device}[gm]"),
                         printed_value(text, f"@{device}[delvto]")))
        found[group] = [list(column) for column in zip(*rows)]
    return found


def gm_id(current, gm):
    return statistics.fmean(gm) / statistics.fmean(current)


@pytest.mark.parametrize("group", GROUPS, ids=lambda group: group.name)
def test_simulated_threshold_spread(samples, group):
    _, _, delvto = samples[group]
    predicted = mismatch.threshold_sigma(group.model, group.width, group.length, group.fingers)
    assert statistics.stdev(delvto) == pytest.approx(predicted, rel=TOLERANCE)


@pytest.mark.parametrize("group", [NFET, PFET], ids=lambda group: group.name)
def test_simulated_current_spread(samples, group):
    current, gm, _ = samples[group]
    predicted = mismatch.current_sigma(group.model, group.width, group.length, group.fingers,
                                       gm_id(current, gm))
    spread = statistics.stdev(current) / statistics.fmean(current)
    assert spread == pytest.approx(predicted, rel=TOLERANCE)


@pytest.mark.parametrize("group", [
    NFET, PFET, NFET_LVT,
    pytest.param(PFET_LVT, marks=pytest.mark.xfail(
        strict=True, reason="the kit's pfet_01v8_lvt current moves 0.78 of gm/ID times its "
                            "delvto draw at gm/ID 6, so current_sigma overstates its spread")),
], ids=lambda group: group.name)
def test_current_moves_by_gm_id_times_threshold(samples, group):
    current, gm, delvto = samples[group]
    slope = statistics.linear_regression(delvto, [math.log(value) for value in current]).slope
    assert abs(slope) == pytest.approx(gm_id(current, gm), rel=SLOPE_TOLERANCE)
