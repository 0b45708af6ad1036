# ===========================================================================
# test_predictions.py
# Sizing predictions against closed-form checks
# ===========================================================================
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from jiago import mismatch
from jiago import spec as spec_reader
from jiago.lookup import Tables
from jiago.tables import TableError
from jiago.topologies import folded_cascode
from jiago.topologies.folded_cascode import (_crossover, _margin, _settling, leakage,
                                              operating_point, tail_halved, worst_phase)
from jiago.topologies.folded_cascode.design import (JUNCTION_F_PER_UM, PRESET_WIDTHS,
                                                     add_switches)

REPOSITORY = Path(__file__).resolve().parent.parent
TABLES     = REPOSITORY / "build" / "tables"
SPEC       = REPOSITORY / "specs" / "cds_amp.toml"
CROSSING   = "ss_cold"
CHECKED    = "ss_hot"

# Physics and fixed choices
BOLTZMANN  = 1.380649e-23
GAMMA      = 2.0 / 3.0
EPSILON    = 1e-3
IBIAS      = 10e-6
PAIR_GM_ID = 16

# Common-mode loop and its static error
CLOCKED         = ("phi1", "phi2")
SWITCHES_ON_CMC = ("preset_n", "preset_p", "dummy_n", "dummy_p", "cr_n", "cr_p")
TAIL_CHAIN      = ("mbn1", "mpb0", "mpb3", "mbt", "mt")
CM_SIGMAS       = 3
CM_ERROR_LIMIT  = 10e-3

# Diodes that close the bias branches: bpr, bpc, bnc, vbias and the tail's
BIAS_DIODES = ("mpb0", "mbpc", "mbnc", "mvb", "mbt")


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def load_tables(folder, names):
    loaded = {}
    for name in names:
        path = Path(folder) / f"{name}.npz"
        if not path.is_file():
            pytest.fail(f"gm/ID table {path} is missing; run `make tables crossings`")
        try:
            loaded[name] = Tables.load(path)
        except TableError as error:
            pytest.fail(f"{error}; run `make tables crossings`")
    return loaded


@pytest.fixture(scope="session")
def spec():
    return spec_reader.load(SPEC)


@pytest.fixture(scope="session")
def tables(spec):
    return load_tables(TABLES, [corner.name for corner in spec.corners] + [CROSSING])


@pytest.fixture(scope="module")
def result(spec, tables):
    corners = {corner.name: tables[corner.name] for corner in spec.corners}
    return folded_cascode.size(spec, corners, [tables[CROSSING]])


@pytest.fixture(scope="module")
def design(result):
    return result.design


@pytest.fixture(scope="module")
def values(result):
    return result.predictions[CHECKED]


@pytest.fixture(scope="module")
def bias(design, tables, spec):
    return operating_point(design, tables[CHECKED], spec)


def test_missing_table_fails_with_make_hint(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make tables crossings"):
        load_tables(tmp_path, ["tt"])


def test_garbled_table_fails_with_make_hint(tmp_path):
    (tmp_path / "tt.npz").write_bytes(b"not a table")
    with pytest.raises(pytest.fail.Exception, match="make tables crossings"):
        load_tables(tmp_path, ["tt"])


def test_size_refuses_missing_corner_table(spec, tables):
    partial = {name: tables[name] for name in ("tt", "ss_hot")}
    with pytest.raises(ValueError, match="ff_cold"):
        folded_cascode.size(spec, partial)


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------
def crossover(gain, poles, zeros=()):
    """Frequency where |gain * prod(1 + jf/z) / prod(1 + jf/p)| is one.

    The squared magnitude is a polynomial in f**2, solved with numpy roots.
    Frequencies are scaled to 1 MHz to keep the coefficients in range."""
    scale = 1e6
    numerator = np.poly1d([gain ** 2])
    for zero in zeros:
        numerator = numerator * np.poly1d([(scale / zero) ** 2, 1.0])
    denominator = np.poly1d([1.0])
    for pole in poles:
        denominator = denominator * np.poly1d([(scale / pole) ** 2, 1.0])
    roots = (denominator - numerator).roots
    squares = sorted(root.real for root in np.atleast_1d(roots)
                     if root.real > 0 and abs(root.imag) <= 1e-6 * abs(root))
    return scale * math.sqrt(squares[0]) if squares else None


def phase_margin(frequency, poles, right_zeros=()):
    lag = sum(math.atan(frequency / pole) for pole in poles)
    lag += sum(math.atan(frequency / zero) for zero in right_zeros)
    return 180.0 - math.degrees(lag)


def settling_time(step, crossover_hz, slew_rate):
    """Slewing until the error is SR*tau, then first-order settling."""
    tau = 1.0 / (2 * math.pi * crossover_hz)
    if step <= slew_rate * tau:
        return tau * math.log(1.0 / EPSILON)
    slewing = (step - slew_rate * tau) / slew_rate
    return slewing + tau * math.log(slew_rate * tau / (EPSILON * step))


def dominant_pole(values, load):
    return 1.0 / (2 * math.pi * values["rout_ohm"] * load)


def input_step_loop(values, design, gain):
    """Feedback factor, load and crossover of the input-step circuit.

    The sampling capacitor is gain times Cf, and the output parasitic is
    recovered from the amplify-phase load."""
    beta = design.cf / (design.cf + gain * design.cf + values["c_in_f"])
    load = values["c_out_f"] + design.cf * (values["beta"] - beta)
    poles = (dominant_pole(values, load), values["fold_pole_hz"], values["cascode_pole_hz"])
    dc = values["gm"]["m1"] * values["rout_ohm"]
    return beta, load, crossover(beta * dc, poles, ())


# ---------------------------------------------------------------------------
# Open-loop gain and UGF
# ---------------------------------------------------------------------------
def test_pair_runs_at_its_gm_id(values):
    assert values["gm"]["m1"] / (values["tail_a"] / 2) == pytest.approx(PAIR_GM_ID, rel=0.05)


def test_ugf_near_gm_over_c(values):
    single_pole = values["gm"]["m1"] / (2 * math.pi * values["c_out_f"])
    assert 0.85 <= values["ugf_hz"] / single_pole <= 1.05


def test_ugf_of_three_pole_amplifier(values):
    poles = (dominant_pole(values, values["c_out_f"]), values["fold_pole_hz"],
             values["cascode_pole_hz"])
    dc = values["gm"]["m1"] * values["rout_ohm"]
    assert values["ugf_hz"] == pytest.approx(crossover(dc, poles), rel=1e-3)


def test_gain_is_gm1_rout(values):
    assert 20 * math.log10(values["gm"]["m1"] * values["rout_ohm"]) == pytest.approx(
        values["gain_db"], abs=0.01)


def test_returned_gm_matches_operating_point(values, design, bias):
    for name in ("m1", "m3", "m5", "m7", "m9"):
        width = design.devices[name].width
        assert values["gm"][name] == pytest.approx(bias.points[name].gm_per_um * width,
                                                   rel=1e-9), name


def test_rout_of_both_cascodes(values, design, bias):
    gm, ro = values["gm"], values["ro"]
    gmb = {name: bias.points[name].gmbs_per_um * design.devices[name].width
           for name in ("m5", "m7")}
    fold = ro["m3"] * ro["m1"] / (ro["m3"] + ro["m1"])

    up = (gm["m5"] + gmb["m5"]) * ro["m5"] * fold + ro["m5"] + fold
    down = (gm["m7"] + gmb["m7"]) * ro["m7"] * ro["m9"] + ro["m7"] + ro["m9"]
    assert values["rout_ohm"] == pytest.approx(up * down / (up + down), rel=1e-6)

    # body effect and the series terms only raise each side
    assert gm["m5"] * ro["m5"] * fold < up
    assert gm["m7"] * ro["m7"] * ro["m9"] < down
    assert values["rout_ohm"] < min(up, down)


# ---------------------------------------------------------------------------
# Slew rate and loop
# ---------------------------------------------------------------------------
def test_slew_is_half_tail_over_load(values):
    assert values["slew_v_per_s"] == pytest.approx(values["tail_a"] / (2 * values["c_out_f"]),
                                                   rel=1e-9)


def test_feedback_factor(values, design):
    expected = design.cf / (design.cf + design.cs + values["c_in_f"])
    assert values["beta"] == pytest.approx(expected, rel=1e-9)


def test_loop_crossover_near_beta_ugf(values):
    assert values["loop_ugf_hz"] == pytest.approx(values["beta"] * values["ugf_hz"], rel=0.15)


def test_loop_crossover_and_phase_margin(values, design):
    """Three poles and no zero: the feedforward through Cf starts at the
    Cs/Cf node, not at the gate where the loop is cut."""
    poles = (dominant_pole(values, values["c_out_f"]), values["fold_pole_hz"],
             values["cascode_pole_hz"])
    dc = values["beta"] * values["gm"]["m1"] * values["rout_ohm"]
    frequency = crossover(dc, poles, ())
    assert values["loop_ugf_hz"] == pytest.approx(frequency, rel=1e-3)

    # dominant pole taken as a full 90 degrees
    fc = values["loop_ugf_hz"]
    rough = 90.0 - math.degrees(math.atan(fc / values["fold_pole_hz"])
                                + math.atan(fc / values["cascode_pole_hz"]))
    assert values["pm_deg"] == pytest.approx(rough, abs=2.0)
    assert values["pm_deg"] == pytest.approx(phase_margin(frequency, poles, ()), abs=0.1)

    # a right-half-plane zero at gm1 / Cf would take the margin down by its
    # own phase at the crossover, about 8 deg here
    zero = values["gm"]["m1"] / (2 * math.pi * design.cf)
    assert values["pm_deg"] - phase_margin(crossover(dc, poles, (zero,)), poles, (zero,)) > 5


# ---------------------------------------------------------------------------
# Crossover and margin helpers on ideal loops
# ---------------------------------------------------------------------------
def ideal_loop(gain, poles):
    def loop(frequency):
        value = complex(gain)
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        return value
    return loop


@pytest.mark.parametrize("gain, poles", [
    (1000, (1e3, 100e6)),
    (1000, (1e3, 1e6)),
    (1000, (100e6, 1e3)),
])
def test_margin_of_two_pole_loop(gain, poles):
    expected = crossover(gain, poles)
    frequency, margin = _margin(ideal_loop(gain, poles))
    assert _crossover(ideal_loop(gain, poles)) == pytest.approx(expected, rel=1e-6)
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert margin == pytest.approx(phase_margin(expected, poles), abs=0.01)


def test_two_pole_loop_margin_values():
    # second pole far above the crossover, then close to it
    assert _margin(ideal_loop(1000, (1e3, 100e6)))[1] == pytest.approx(89.43, abs=0.1)
    assert _margin(ideal_loop(1000, (1e3, 1e6)))[1] == pytest.approx(51.9, abs=0.1)


def test_margin_past_minus_180_is_negative():
    poles = (1e3, 1e6, 1e6)
    expected = crossover(1e4, poles)
    frequency, margin = _margin(ideal_loop(1e4, poles))
    assert frequency == pytest.approx(expected, rel=1e-6)
    assert margin == pytest.approx(phase_margin(expected, poles), abs=0.01)
    assert margin < 0


def test_loop_below_unity_has_no_crossover():
    loop = ideal_loop(0.5, (1e3, 100e6))
    assert _crossover(loop) is None
    assert _margin(loop) == (None, 180.0)
    assert crossover(0.5, (1e3, 100e6)) is None


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
def test_settling_that_slews():
    step, frequency, slew_rate = 0.5, 60e6, 40e6
    tau = 1 / (2 * math.pi * frequency)
    assert step / tau > slew_rate
    assert _settling(step, frequency, slew_rate) == pytest.approx(
        settling_time(step, frequency, slew_rate), rel=1e-9)
    assert _settling(step, frequency, slew_rate) > tau * math.log(1 / EPSILON)


def test_settling_without_slewing():
    step, frequency, slew_rate = 0.1, 60e6, 1e9
    tau = 1 / (2 * math.pi * frequency)
    assert step / tau < slew_rate
    assert _settling(step, frequency, slew_rate) == pytest.approx(tau * math.log(1000), rel=1e-9)


def test_settling_continuous_at_slew_edge():
    frequency = 60e6
    tau = 1 / (2 * math.pi * frequency)
    edge = 0.25 / tau
    below = _settling(0.25, frequency, edge * 0.999)
    above = _settling(0.25, frequency, edge * 1.001)
    assert below == pytest.approx(above, rel=1e-3)
    assert below > above


def test_settling_arguments_not_interchangeable():
    step, frequency, slew_rate = 0.5, 60e6, 40e6
    right = settling_time(step, frequency, slew_rate)
    assert _settling(step, frequency, slew_rate) == pytest.approx(right, rel=1e-9)
    assert _settling(step, slew_rate, frequency) != pytest.approx(right, rel=0.01)


@pytest.mark.parametrize("frequency", [None, 0.0])
def test_settling_without_crossover_never_ends(frequency):
    assert _settling(0.25, frequency, 1e8) == math.inf


# Steps small enough never to slew, so these hold whatever the slew model.
def test_small_steps_settle_linearly(values, design, spec, tables):
    gain = spec.closed_loop_gain
    small = replace(spec, step_v=1e-3)
    figures = folded_cascode.figures(design, tables[CHECKED], small)

    tau = 1 / (2 * math.pi * values["loop_ugf_hz"])
    assert figures["settle_s"] == pytest.approx(tau * math.log(1 / EPSILON), rel=1e-6)

    _, _, frequency = input_step_loop(values, design, gain)
    tau = 1 / (2 * math.pi * frequency)
    assert figures["settle_input_step_s"] == pytest.approx(tau * math.log(1 / EPSILON),
                                                           rel=1e-3)


def test_input_step_loop_follows_closed_loop_gain(values, design, spec, tables):
    small = replace(spec, step_v=1e-3, closed_loop_gain=4.0)
    figures = folded_cascode.figures(design, tables[CHECKED], small)
    _, _, frequency = input_step_loop(values, design, 4.0)
    tau = 1 / (2 * math.pi * frequency)
    assert figures["settle_input_step_s"] == pytest.approx(tau * math.log(1 / EPSILON),
                                                           rel=1e-3)


@pytest.mark.parametrize("kind", ["cds", "input"])
def test_settling_of_both_steps(values, design, spec, kind):
    if kind == "cds":
        step = spec.step_v
        frequency = values["loop_ugf_hz"]
        load = values["c_out_f"]
        predicted = values["settle_s"]
    else:
        step = spec.step_v * spec.closed_loop_gain
        _, load, frequency = input_step_loop(values, design, spec.closed_loop_gain)
        predicted = values["settle_input_step_s"]

    # half the step a side, slewed at tail/2 into each side's load
    expected = settling_time(step / 2, frequency, values["tail_a"] / (2 * load))
    assert predicted == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------------------
# Common-mode loop
# ---------------------------------------------------------------------------
def cmc_capacitance(design, bias):
    """Gates of both sources, both Cc, Ccm and the switch junctions on cmc."""
    source = design.devices["m3"]
    gates = 2 * (bias.points["m3"].cgg_per_um + folded_cascode.OVERLAP_F_PER_UM) * source.width
    junctions = JUNCTION_F_PER_UM * sum(design.devices[name].width for name in SWITCHES_ON_CMC)
    return gates + 2 * design.cc + design.ccm + junctions


def preset_resistance(design, table, level, vdd):
    """Preset transmission gate at the preset level, both devices at zero VDS."""
    nfet, pfet = design.devices["preset_n"], design.devices["preset_p"]
    n_point = table.point(nfet.model, nfet.length, table.vds[0], level, vgs=vdd - level)
    p_point = table.point(pfet.model, pfet.length, table.vds[0], vdd - level, vgs=level)
    return 1.0 / (n_point.gds_per_um * nfet.width + p_point.gds_per_um * pfet.width)


def common_mode_loop(values, design, bias, table, state):
    """DC gain and poles of one side of the common-mode loop in a state.

    The output node of each state follows from the amplify-phase load. In
    the preset the switch and half of cmc hang on the output node, which
    splits the output pole in two."""
    gm, rout = values["gm"]["m3"], values["rout_ohm"]
    fold = values["fold_pole_hz"]
    cmc = cmc_capacitance(design, bias)
    phi1_load = values["c_out_f"] + design.cf * values["beta"]
    if state == "phi1":
        sense = 2 * design.cc
        return gm * rout * sense / (cmc - 2 * design.cc + sense), (
            1 / (2 * math.pi * rout * phi1_load), fold)
    if state == "phi2":
        sense = 2 * design.cc + 2 * design.cr
        load = values["c_out_f"] + design.cr
        return gm * rout * sense / (cmc - 2 * design.cc + sense), (
            1 / (2 * math.pi * rout * load), fold)

    voltages = values["voltages"]
    resistance = preset_resistance(design, table, voltages["preset"], voltages["vdd"])
    half = cmc / 2
    load = phi1_load - design.cc
    roots = np.roots([resistance * half * rout * load,
                      resistance * half + rout * (load + half), 1.0])
    return gm * rout, tuple(-root.real / (2 * math.pi) for root in roots) + (fold,)


def test_cmfb_dividers(values, design, bias):
    rest = cmc_capacitance(design, bias) - 2 * design.cc
    two_cc, two_cr = 2 * design.cc, 2 * design.cr

    phi1 = two_cc / (two_cc + rest)
    phi2 = (two_cc + two_cr) / (two_cc + two_cr + rest)
    assert values["cmfb"]["preset"]["divider"] == pytest.approx(1.0, rel=1e-9)
    assert values["cmfb"]["phi1"]["divider"] == pytest.approx(phi1, rel=1e-9)
    assert values["cmfb"]["phi2"]["divider"] == pytest.approx(phi2, rel=1e-9)
    assert values["cmfb"]["preset"]["cmc_f"] == pytest.approx(rest + two_cc, rel=1e-12)


def test_cmfb_divider_ratio(values, design):
    # The capacitance on the sense node other than Cc (Ccm, the gates and
    # the junctions) follows from the phi1 divider, so the ratio needs no table.
    phi1 = values["cmfb"]["phi1"]["divider"]
    two_cc, two_cr = 2 * design.cc, 2 * design.cr
    rest = two_cc / phi1 - two_cc
    assert rest > design.ccm
    expected = (two_cc + two_cr) / (two_cc + two_cr + rest)
    assert values["cmfb"]["phi2"]["divider"] == pytest.approx(expected, rel=1e-9)


def test_preset_switch_resistance(values, design, tables):
    voltages = values["voltages"]
    expected = preset_resistance(design, tables[CHECKED], voltages["preset"], voltages["vdd"])
    assert values["cmfb"]["preset"]["switch_ohm"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("state", ["preset", "phi1", "phi2"])
def test_cmfb_state_crossover_and_margin(values, design, bias, tables, state):
    gain, poles = common_mode_loop(values, design, bias, tables[CHECKED], state)
    frequency = crossover(gain, poles)
    predicted = values["cmfb"][state]
    assert predicted["ugf_hz"] == pytest.approx(frequency, rel=1e-3)
    assert predicted["pm_deg"] == pytest.approx(phase_margin(frequency, poles), abs=0.1)


def test_cmfb_margin_is_worse_clocked_phase(result):
    for corner, values in result.predictions.items():
        states = values["cmfb"]
        assert set(states) == {"preset", "phi1", "phi2"}, corner
        lower = min(CLOCKED, key=lambda phase: states[phase]["pm_deg"])
        assert states["phi1"]["pm_deg"] != pytest.approx(states["phi2"]["pm_deg"], abs=0.5)
        assert values["cmfb_phase"] == lower, corner
        assert values["cmfb_pm_deg"] == states[lower]["pm_deg"], corner
        assert values["cmfb_pm_preset_deg"] == states["preset"]["pm_deg"], corner


def test_every_loop_state_keeps_its_target(result):
    for corner, values in result.predictions.items():
        for state, figures in values["cmfb"].items():
            assert figures["pm_deg"] >= result.targets.cmfb_pm_deg, (corner, state)
            assert figures["ugf_hz"] > 0, (corner, state)
        assert values["cmfb"]["preset"]["switch_ohm"] > 0, corner


def test_preset_switch_is_the_least_that_holds(result, tables, spec):
    design = result.design
    width = design.devices["preset_n"].width
    narrower = [step for step in PRESET_WIDTHS if step < width]
    assert narrower, f"the preset switch is already the narrowest, {width} um"
    trial = add_switches(design, result.switch_width, narrower[-1])
    margins = [folded_cascode.figures(trial, tables[corner], spec)["cmfb_pm_preset_deg"]
               for corner in result.predictions]
    assert min(margins) < result.targets.cmfb_pm_deg


def test_without_ccm_is_nominal_when_ccm_is_zero(result):
    assert result.design.ccm == 0
    assert result.without_ccm == result.predictions


def test_ccm_slows_the_preset_and_steadies_the_clocked_states(design, tables, spec):
    table = tables[CHECKED]
    bare = folded_cascode.figures(replace(design, ccm=0.0), table, spec)["cmfb"]
    loaded = replace(design, ccm=0.5e-12)
    with_ccm = folded_cascode.figures(loaded, table, spec)["cmfb"]
    assert with_ccm["preset"]["pm_deg"] < bare["preset"]["pm_deg"]
    for phase in CLOCKED:
        assert with_ccm[phase]["pm_deg"] > bare[phase]["pm_deg"], phase
    assert folded_cascode.figures(loaded, table, spec, ccm=0.0)["cmfb"] == bare


@pytest.mark.parametrize("margins, expected", [
    ({"phi1": 50.0, "phi2": 40.0}, "phi2"),
    ({"phi1": 40.0, "phi2": 50.0}, "phi1"),
    ({"phi2": 40.0, "phi1": 50.0}, "phi2"),
    ({"phi2": 50.0, "phi1": 40.0}, "phi1"),
])
def test_worst_phase_picks_lower(margins, expected):
    common_mode = {phase: {"pm_deg": margin} for phase, margin in margins.items()}
    assert worst_phase(common_mode) == expected


# ---------------------------------------------------------------------------
# Static output common-mode error
# ---------------------------------------------------------------------------
def test_static_error_is_systematic_plus_three_sigma(result):
    for corner, values in result.predictions.items():
        voltages = values["voltages"]
        assert values["cm_error_v"] == pytest.approx(voltages["cmc"] - voltages["vbias"],
                                                     abs=1e-12), corner
        assert values["cm_worst_v"] == pytest.approx(
            abs(values["cm_error_v"]) + CM_SIGMAS * values["cm_sigma_v"], rel=1e-12), corner
        assert values["cm_worst_v"] <= CM_ERROR_LIMIT, corner


def test_static_sigma_of_the_bias_chains(values, design, bias):
    """The sources carry what the sinks and the tail take, so their random
    currents over both sources' gm move cmc; vbias moves with its diode
    and its feed."""
    def relative(name):
        part, point = design.devices[name], bias.points[name]
        threshold = mismatch.threshold_sigma(part.model, part.finger_width, part.length,
                                             part.fingers)
        return point.gm_per_um / point.id_per_um * threshold

    currents = bias.currents
    chain = math.sqrt(sum(relative(name) ** 2 for name in TAIL_CHAIN))
    delta = math.sqrt(2 * (currents["sink"] * relative("m9")) ** 2
                      + (currents["tail"] * chain) ** 2
                      + 2 * (currents["branch"] * relative("m3")) ** 2)
    needed = delta / (2 * values["gm"]["m3"])
    vbias = currents["vbias"] * math.hypot(relative("mbvb"), relative("mvb")) / values["gm"]["mvb"]
    assert values["cm_sigma_v"] == pytest.approx(math.hypot(needed, vbias), rel=1e-9)


def test_static_sigma_follows_the_kit_coefficients(values, design, tables, spec, monkeypatch):
    monkeypatch.setattr(mismatch, "MISMATCH_FACTOR", 2 * mismatch.MISMATCH_FACTOR)
    doubled = folded_cascode.figures(design, tables[CHECKED], spec)
    assert doubled["cm_sigma_v"] == pytest.approx(2 * values["cm_sigma_v"], rel=1e-9)
    assert doubled["cm_error_v"] == values["cm_error_v"]
    assert doubled["cm_worst_v"] > CM_ERROR_LIMIT


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_noise_of_one_sample(values, design, spec):
    temp_k = spec.corner(CHECKED).temp + 273.15
    kt = BOLTZMANN * temp_k
    gm = values["gm"]

    sampled = 2 * kt * (design.cs + design.cf + values["c_in_f"]) / design.cf ** 2
    noise_factor = 1 + (gm["m3"] + gm["m9"]) / gm["m1"]
    amplified = 2 * kt * GAMMA * noise_factor / (values["beta"] * values["c_out_f"])
    assert values["noise_v"] == pytest.approx(math.sqrt(sampled + amplified), rel=1e-6)


# ---------------------------------------------------------------------------
# Supply current
# ---------------------------------------------------------------------------
def test_supply_current(result, design, tables, spec):
    for corner, values in result.predictions.items():
        bias = operating_point(design, tables[corner], spec)
        branches = sum(bias.points[name].id_per_um * design.devices[name].width
                       for name in BIAS_DIODES)
        expected = 2 * bias.currents["branch"] + branches + IBIAS
        assert values["idd_a"] == pytest.approx(expected, rel=1e-12), corner
        assert values["idd_a"] > 2 * values["branch_a"], corner


def test_sources_feed_tail_and_sinks(result):
    """The common-mode loop sets each source to half the tail plus a sink."""
    for corner, values in result.predictions.items():
        assert values["branch_a"] == pytest.approx(values["tail_a"] / 2 + values["sink_a"],
                                                   rel=1e-12), corner


def test_tail_halved_design(design, tables, spec):
    halved = tail_halved(design)
    assert halved.devices["mt"].width == pytest.approx(design.devices["mt"].width / 2)
    for name, part in design.devices.items():
        if name != "mt":
            assert halved.devices[name] == part, name
    nominal = operating_point(design, tables[CHECKED], spec).currents
    faulted = operating_point(halved, tables[CHECKED], spec).currents
    assert faulted["tail"] / nominal["tail"] == pytest.approx(0.5, abs=0.03)
    assert faulted["sink"] == pytest.approx(nominal["sink"], rel=0.02)


def test_tail_halved_ugf(result):
    for corner, nominal in result.predictions.items():
        ratio = result.tail_halved[corner]["ugf_hz"] / nominal["ugf_hz"]
        assert 0.45 <= ratio <= 0.75, corner


# ---------------------------------------------------------------------------
# Leakage
# ---------------------------------------------------------------------------
def table_leakage(design, table):
    """Sum of W * ID/W at VGS = 0, VSB = 0 and the highest swept VDS up to VDD,
    read straight from the table arrays."""
    vdd = table.meta["corner"]["vdd"]
    vds = table.vds[table.vds <= vdd + 1e-9][-1]
    column = int(np.argmin(abs(table.vds - vds)))
    assert table.vgs[0] == 0.0 and table.vsb[0] == 0.0
    total = 0.0
    for name, part in design.devices.items():
        # lvt transmission gates sit between signal nodes, not across the supply
        if part.model.endswith("_lvt"):
            continue
        lengths = table.lengths(part.model)
        assert part.length in lengths, name
        current = table.arrays[f"{part.model}/id"][lengths.index(part.length), 0, column, 0]
        total += part.width * float(current) / table.width
    return total


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_leakage_is_table_sum(result, design, tables, spec, corner):
    expected = table_leakage(design, tables[corner])
    assert expected > 0
    assert leakage(design, tables[corner], spec) == pytest.approx(expected, rel=1e-6)
    assert result.predictions[corner]["idd_off_a"] == pytest.approx(expected, rel=1e-6)


# ---------------------------------------------------------------------------
# Bias of the sized design
# ---------------------------------------------------------------------------
def test_sized_design_keeps_headroom_and_input_range(result, spec):
    assert folded_cascode._bias_problem(result.predictions, spec) is None
    swing = max(spec.step_v, spec.closed_loop_gain * spec.input_range.pixel_difference_max_v) / 2
    for values in result.predictions.values():
        saturation = values["saturation"]
        assert min(saturation["m5"], saturation["m7"]) - swing >= folded_cascode.SATURATION_MARGIN
        assert min(saturation["m1"], saturation["mt"]) >= folded_cascode.SATURATION_MARGIN
        assert saturation["m7_preset"] >= folded_cascode.SATURATION_MARGIN


def test_preset_holds_the_outputs_at_cmc(values, design, tables):
    voltages = values["voltages"]
    assert voltages["preset"] == voltages["cmc"]
    cascode = design.devices["m7"]
    vds = voltages["preset"] - voltages["vds9"]
    point = tables[CHECKED].point(cascode.model, cascode.length, vds, voltages["vds9"],
                                  id_per_um=values["sink_a"] / cascode.width)
    assert values["saturation"]["m7_preset"] == pytest.approx(vds - point.vdsat, rel=1e-6)


# ---------------------------------------------------------------------------
# Figures that are not a number
# ---------------------------------------------------------------------------
def test_figure_that_is_not_a_number_is_short(result):
    values = dict(result.predictions["ss_hot"])
    assert folded_cascode._meets(values, result.targets, ("ugf", "pm", "settle"))
    for key in ("ugf_hz", "pm_deg", "settle_s"):
        broken = dict(values, **{key: math.nan})
        assert not folded_cascode._meets(broken, result.targets, ("ugf", "pm", "settle"))


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_puts_not_a_number_first(order):
    figures = {"tt": {"ugf_hz": 140e6}, "ss_hot": {"ugf_hz": math.nan}}
    ordered = {name: figures[name] for name in order}
    name, _ = folded_cascode.worst_corner(ordered, "ugf_hz", "min")
    assert name == "ss_hot"


@pytest.mark.parametrize("margins", [{"phi1": math.nan, "phi2": 50.0},
                                     {"phi1": 50.0, "phi2": math.nan}])
def test_worst_phase_puts_not_a_number_first(margins):
    common_mode = {phase: {"pm_deg": value} for phase, value in margins.items()}
    expected = next(phase for phase, value in margins.items() if math.isnan(value))
    assert folded_cascode.worst_phase(common_mode) == expected
