# ===========================================================================
# test_post.py
# Bench figures from synthetic run folders
# ===========================================================================
import math
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from jiago import bench, measure, post
from jiago.measure import MeasureError
from jiago.spice import run as ngspice

NANOSECOND  = 1e-9
VOCM        = 0.9
QUIET       = {"out_cm_err_mv": 0.42, "out_diff_mv": -0.17, "preset": 0.0}
FREQUENCY   = np.logspace(0, 10, 401)
TAU         = 2e-9
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
def write_log(folder, **values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n"
                                            for name, value in values.items()))
    return folder


def write_wrdata(path, scale, vectors, complex_values=False):
    columns = []
    for vector in vectors:
        if complex_values:
            vector = np.asarray(vector, dtype=complex)
            columns += [scale, vector.real, vector.imag]
        else:
            columns += [scale, np.asarray(vector, dtype=float)]
    np.savetxt(path, np.column_stack(columns), fmt="% .15e")


def suffixed(values, suffix):
    return {f"{name}{suffix}": value for name, value in values.items()}


def figures_of(bench, folder):
    return post.FIGURES[bench](post.Run(folder))


def printed_figures(text):
    return {match[1]: float(match[2]) for match in map(FIGURE_LINE.match, text.splitlines())
            if match}


def not_given(text, name):
    return [line for line in text.splitlines() if f": {name} not given, " in line]


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def test_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="run.log: file not found"):
        post.Run(tmp_path)


def test_transient_fallback_log(cases, tmp_path):
    # ngspice-45 output of fallback_run.sp; its echoed figures would pass
    shutil.copy(cases / "post" / "fallback_run.out", tmp_path / "run.log")
    with pytest.raises(MeasureError, match="transient fallback"):
        post.Run(tmp_path)


def test_ngspice_log(cases, tmp_path):
    shutil.copy(cases / "post" / "quiet_run.out", tmp_path / "run.log")
    run = post.Run(tmp_path)
    assert run.value("out_cm_err_mv") == pytest.approx(4.47761)
    assert run.value("out_diff_mv") == pytest.approx(-0.0123)
    assert run.value("preset") == 0
    post.static_state(run)


@pytest.mark.parametrize("log, status", [("quiet_run.out", 0), ("fallback_run.out", 1)])
def test_operating_point_run(cases, tmp_path, capsys, log, status):
    shutil.copy(cases / "post" / log, tmp_path / "run.log")
    assert post.main(["op", str(tmp_path)]) == status
    assert capsys.readouterr().out == ""


def test_missing_value(tmp_path):
    run = post.Run(write_log(tmp_path, out_cm_err_mv=0.42))
    with pytest.raises(MeasureError, match="no line 'out_diff_mv = number'"):
        run.value("out_diff_mv")


@pytest.mark.parametrize("garbled", ["abc", "nan", "inf"])
def test_garbled_value(tmp_path, garbled):
    run = post.Run(write_log(tmp_path, out_cm_err_mv=garbled))
    with pytest.raises(MeasureError, match=f"out_cm_err_mv = {garbled} is not a number"):
        run.value("out_cm_err_mv")


# ---------------------------------------------------------------------------
# Static state
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, value", [
    ("out_cm_err_mv",  9.9),
    ("out_cm_err_mv", -9.9),
    ("out_diff_mv",    9.9),
    ("preset",         0.05),
])
def test_static_state_passes(tmp_path, name, value):
    post.static_state(post.Run(write_log(tmp_path, **{**QUIET, name: value})))


@pytest.mark.parametrize("name, value, reason", [
    ("out_cm_err_mv",  10.1, "out_cm_err_mv = 10.1, more than 10 mV off"),
    ("out_cm_err_mv", -10.1, "out_cm_err_mv = -10.1, more than 10 mV off"),
    ("out_diff_mv",    10.1, "out_diff_mv = 10.1, more than 10 mV off"),
    ("preset",         1.8,  "preset is not low"),
])
def test_static_state_fails(tmp_path, name, value, reason):
    run = post.Run(write_log(tmp_path, **{**QUIET, name: value}))
    with pytest.raises(MeasureError, match=reason):
        post.static_state(run)


def test_static_state_without_preset(tmp_path):
    values = dict(QUIET)
    del values["preset"]
    with pytest.raises(MeasureError, match="no line 'preset = number'"):
        post.static_state(post.Run(write_log(tmp_path, **values)))


PRESET_QUIET = {"out_cm_v": 0.56, "out_diff_mv": 0.3, "preset": 1.8, "supply_v": 1.8}


@pytest.mark.parametrize("name, value", [
    ("out_cm_v",    0.3),
    ("out_diff_mv", -9.9),
    ("preset",      1.75),
])
def test_preset_state_passes(tmp_path, name, value):
    run = post.Run(write_log(tmp_path, **{**PRESET_QUIET, name: value}))
    post.static_state(run, preset=True)


@pytest.mark.parametrize("name, value, reason", [
    ("out_diff_mv", 10.1, "out_diff_mv = 10.1, more than 10 mV off"),
    ("preset",      0.0,  "preset = 0 V is not high on a 1.8 V supply"),
    ("preset",      1.65, "preset = 1.65 V is not high"),
])
def test_preset_state_fails(tmp_path, name, value, reason):
    run = post.Run(write_log(tmp_path, **{**PRESET_QUIET, name: value}))
    with pytest.raises(MeasureError, match=reason):
        post.static_state(run, preset=True)


def test_preset_state_without_supply(tmp_path):
    values = dict(PRESET_QUIET)
    del values["supply_v"]
    with pytest.raises(MeasureError, match="no line 'supply_v = number'"):
        post.static_state(post.Run(write_log(tmp_path, **values)), preset=True)


def test_static_state_of_phase(tmp_path):
    run = post.Run(write_log(tmp_path, **QUIET, **suffixed({**QUIET, "preset": 1.8}, "_phi2")))
    post.static_state(run)
    with pytest.raises(MeasureError, match="preset_phi2 is not low"):
        post.static_state(run, "_phi2")


# ---------------------------------------------------------------------------
# Open-loop gain
# ---------------------------------------------------------------------------
def write_ac(folder, gain=1000, pole_hz=100e3):
    write_log(folder, **QUIET)
    write_wrdata(folder / "ac.txt", FREQUENCY, [gain / (1 + 1j * FREQUENCY / pole_hz)],
                 complex_values=True)
    return folder


def test_single_pole_gain(tmp_path):
    # |A| = 1 at fp*sqrt(A0^2 - 1) = 99.99995 MHz, so A0*fp = 100 MHz to 5 ppm
    figures = figures_of("ac", write_ac(tmp_path))
    assert figures["gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["ugf_mhz"] == pytest.approx(1000 * 100e3 / 1e6, rel=0.01)


def test_gain_with_static_state_off(tmp_path, capsys):
    write_ac(tmp_path)
    write_log(tmp_path, **{**QUIET, "out_cm_err_mv": 10.1})
    assert post.main(["ac", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed_figures(out) == {}
    assert "more than 10 mV off" in not_given(out, "gain_db")[0]
    assert not_given(out, "ugf_mhz")


def test_gain_with_preset_closed(tmp_path):
    write_ac(tmp_path)
    write_log(tmp_path, **{**QUIET, "preset": 1.8})
    with pytest.raises(MeasureError, match="preset is not low"):
        figures_of("ac", tmp_path)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
GAIN     = 1000
POLE1_HZ = 1e3


def two_pole_loop(pole2_hz, sign=1):
    return sign * GAIN / ((1 + 1j * FREQUENCY / POLE1_HZ) * (1 + 1j * FREQUENCY / pole2_hz))


def hand_margin(pole2_hz):
    """Crossover in Hz and margin in degrees of two_pole_loop.

    |T| = 1 where (1 + x/f1^2)(1 + x/f2^2) = A0^2 with x = f^2, and the
    margin is 180 - atan(fc/f1) - atan(fc/f2). With A0 = 1000 and f1 = 1 kHz:
    f2 = 1 MHz gives 786.15 kHz and 51.90 deg, f2 = 2 MHz 910.18 kHz and
    65.59 deg, f2 = 4 MHz 971.74 kHz and 76.40 deg.
    """
    a = 1 / (POLE1_HZ * pole2_hz) ** 2
    b = 1 / POLE1_HZ ** 2 + 1 / pole2_hz ** 2
    c = 1 - GAIN ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / POLE1_HZ) + math.atan(crossover / pole2_hz))
    return crossover, margin


def unilateral_runs(loop_gain, source_ohm=1e3, load_ohm=1e3):
    """Probe vectors of a loop whose fwd side is -A*v(ret) behind Zo and
    whose ret side is Zi to ground, with A chosen so that the closed-loop
    gain A*Zi/(Zi + Zo) is loop_gain.

    With D = Zi*(1 + A) + Zo, the voltage run has ret = Zi/D, fwd = ret - 1
    and Zi drawing -i, and the current run has i = -Zo/D and
    fwd = ret = -i*Zi. Loading the ret side keeps i nonzero in both runs.
    """
    drive = loop_gain * (load_ohm + source_ohm) / load_ohm
    denominator = load_ohm * (1 + drive) + source_ohm
    ret = load_ohm / denominator
    voltage = {"fwd": ret - 1, "ret": ret, "i": -ret / load_ohm}
    current = -source_ohm / denominator
    return voltage, {"fwd": -current * load_ohm, "ret": -current * load_ohm, "i": current}


def write_probe(folder, stem, loop_gain, reading="single_ended"):
    """Voltage and current runs of a probe in the column order of its
    reading. The common-mode probe puts its current into the ret side, as
    the cmloop bench does at the OTA outputs, so vinj carries it too."""
    for kind, run in zip(("voltage", "current"), unilateral_runs(loop_gain)):
        fwd, ret, current = (run[key] for key in ("fwd", "ret", "i"))
        if reading == "differential":
            vectors = [half for vector in (fwd, ret, current) for half in (vector / 2, -vector / 2)]
        elif reading == "common_mode":
            through = current + (1 if kind == "current" else 0)
            vectors = [fwd, fwd, ret, ret, through / 2, through / 2]
        else:
            vectors = [fwd, ret, current]
        write_wrdata(folder / f"{stem}_{kind}.txt", FREQUENCY, vectors, complex_values=True)


def test_probe_vectors_give_loop_gain():
    loop_gain = two_pole_loop(2e6)
    voltage, current = unilateral_runs(loop_gain)
    assert np.all(np.abs(current["i"]) > 0)
    assert measure.return_ratio(voltage, current) == pytest.approx(loop_gain, rel=1e-9)


def test_differential_loop_margin(tmp_path):
    write_log(tmp_path, **QUIET)
    write_probe(tmp_path, "loop", two_pole_loop(2e6), "differential")
    crossover, margin = hand_margin(2e6)
    figures = figures_of("loop", tmp_path)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


def test_positive_feedback_loop(tmp_path, capsys):
    write_log(tmp_path, **QUIET)
    write_probe(tmp_path, "loop", two_pole_loop(2e6, sign=-1), "differential")
    assert post.main(["loop", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "pm_deg" not in printed_figures(out)
    assert "positive feedback" in not_given(out, "pm_deg")[0]


def test_loop_runs_at_different_frequencies(tmp_path):
    write_log(tmp_path, **QUIET)
    write_probe(tmp_path, "loop", two_pole_loop(2e6), "differential")
    path = tmp_path / "loop_voltage.txt"
    frequency, vectors = measure.read_wrdata(path, 6, complex_values=True)
    write_wrdata(path, 1.01 * frequency, vectors, complex_values=True)
    with pytest.raises(MeasureError, match="different frequencies"):
        figures_of("loop", tmp_path)


# ---------------------------------------------------------------------------
# Common-mode loop
# ---------------------------------------------------------------------------
CM_STATES  = ("preset", "phi1", "phi2")
CM_CUTS    = {"cmc": "single_ended", "out": "common_mode"}
CM_POLE_HZ = 4e6
CM_LOG     = {**suffixed(PRESET_QUIET, "_preset"),
              **suffixed({**QUIET, "supply_v": 1.8}, "_phi1"),
              **suffixed({**QUIET, "supply_v": 1.8}, "_phi2")}


def write_cmloop(cases, folder, log=None, **gains):
    """A cmloop run folder: the log of cmloop_run.sp unless log is given,
    and a loop gain at every state and cut, keyed state_cut, two_pole_loop
    with its second pole at 4 MHz unless given."""
    folder.mkdir(parents=True, exist_ok=True)
    if log is None:
        shutil.copy(cases / "post" / "cmloop_run.out", folder / "run.log")
    else:
        write_log(folder, **log)
    for state in CM_STATES:
        for cut, reading in CM_CUTS.items():
            gain = gains.get(f"{state}_{cut}", two_pole_loop(CM_POLE_HZ))
            write_probe(folder, f"cmloop_{state}_{cut}", gain, reading)
    return folder


def three_pole_loop(gain):
    """A/(1 + jf/1 MHz)^3, past zero margin for A above 8."""
    return gain / (1 + 1j * FREQUENCY / 1e6) ** 3


def test_common_mode_run_log(cases, tmp_path):
    # ngspice-45 output of cmloop_run.sp
    run = post.Run(write_cmloop(cases, tmp_path))
    assert run.value("out_cm_v_preset") == pytest.approx(0.56005)
    assert "out_cm_err_mv_preset" not in run.echoed
    for state in CM_STATES:
        post.static_state(run, f"_{state}", preset=state == "preset")


@pytest.mark.parametrize("state", CM_STATES)
@pytest.mark.parametrize("poles_hz, lower", [
    ({"cmc": 1e6, "out": 2e6}, "cmc"),
    ({"cmc": 2e6, "out": 1e6}, "out"),
])
def test_common_mode_state_takes_lower_cut(cases, tmp_path, state, poles_hz, lower):
    gains = {f"{state}_{cut}": two_pole_loop(pole_hz) for cut, pole_hz in poles_hz.items()}
    figures = figures_of("cmloop", write_cmloop(cases, tmp_path, **gains))

    for cut, pole_hz in poles_hz.items():
        crossover, margin = hand_margin(pole_hz)
        assert figures[f"pm_{state}_{cut}_deg"] == pytest.approx(margin, abs=0.5)
        assert figures[f"ugf_{state}_{cut}_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)

    assert figures[f"pm_{state}_deg"] == figures[f"pm_{state}_{lower}_deg"]
    assert figures[f"ugf_{state}_mhz"] == figures[f"ugf_{state}_{lower}_mhz"]
    assert figures[f"pm_{state}_deg"] == pytest.approx(hand_margin(1e6)[1], abs=0.5)


# The preset state has the least margin of all and must not set pm_deg.
@pytest.mark.parametrize("gains, worst", [
    ({"phi1_out": 1e6, "phi2_cmc": 2e6}, "phi1"),
    ({"phi1_cmc": 2e6, "phi2_out": 1e6}, "phi2"),
])
def test_common_mode_loop_worst_phase(cases, tmp_path, gains, worst):
    gains = {key: two_pole_loop(pole_hz) for key, pole_hz in gains.items()}
    folder = write_cmloop(cases, tmp_path, preset_out=two_pole_loop(0.5e6), **gains)
    figures = figures_of("cmloop", folder)

    crossover, margin = hand_margin(1e6)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["pm_deg"] == figures[f"pm_{worst}_deg"]
    assert figures["ugf_mhz"] == figures[f"ugf_{worst}_mhz"]
    assert figures["ugf_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)
    assert figures["pm_preset_deg"] == pytest.approx(hand_margin(0.5e6)[1], abs=0.5)
    assert figures["pm_preset_deg"] < figures["pm_deg"]


@pytest.mark.parametrize("fault, missed, kept, reason", [
    pytest.param({"phi2_out": two_pole_loop(4e6, sign=-1)}, "pm_deg", "pm_preset_deg",
                 "phi2: out cut: positive feedback", id="phi2 inverted at the output cut"),
    pytest.param({"phi1_cmc": three_pole_loop(8.1)}, "pm_deg", "pm_preset_deg",
                 "phi1: cmc cut: phase margin", id="phi1 past zero margin at the cmc cut"),
    pytest.param({"log": {**CM_LOG, "out_cm_err_mv_phi1": 10.1}}, "pm_deg", "pm_preset_deg",
                 "phi1: out_cm_err_mv_phi1 = 10.1, more than 10 mV off",
                 id="phi1 static state off"),
    pytest.param({"preset_cmc": two_pole_loop(4e6, sign=-1)}, "pm_preset_deg", "pm_deg",
                 "cmc cut: positive feedback", id="preset inverted at the cmc cut"),
    pytest.param({"preset_out": three_pole_loop(8.1)}, "pm_preset_deg", "pm_deg",
                 "out cut: phase margin", id="preset past zero margin at the output cut"),
    pytest.param({"log": {**CM_LOG, "out_diff_mv_preset": -10.1}}, "pm_preset_deg", "pm_deg",
                 "out_diff_mv_preset = -10.1, more than 10 mV off",
                 id="preset static state off"),
])
def test_common_mode_state_without_figure(cases, tmp_path, capsys, fault, missed, kept, reason):
    write_cmloop(cases, tmp_path, **fault)
    assert post.main(["cmloop", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = printed_figures(out)
    assert missed not in figures
    assert reason in not_given(out, missed)[0]
    if missed == "pm_deg":
        assert "ugf_mhz" not in figures and not_given(out, "ugf_mhz")
    assert figures[kept] == pytest.approx(hand_margin(CM_POLE_HZ)[1], abs=0.5)


def test_common_mode_cut_kept_beside_a_missed_one(cases, tmp_path, capsys):
    write_cmloop(cases, tmp_path, phi2_out=two_pole_loop(4e6, sign=-1))
    assert post.main(["cmloop", str(tmp_path)]) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert figures["pm_phi2_cmc_deg"] == pytest.approx(hand_margin(CM_POLE_HZ)[1], abs=0.5)
    assert "pm_phi2_out_deg" not in figures and "pm_phi2_deg" not in figures


def garble(path):
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def drop_columns(path):
    frequency, vectors = measure.read_wrdata(path, 6, complex_values=True)
    write_wrdata(path, frequency, vectors[:3], complex_values=True)


def swap_runs(path):
    other = path.with_name(path.name.replace("voltage", "current"))
    text = path.read_text()
    path.write_text(other.read_text())
    other.write_text(text)


@pytest.mark.parametrize("spoil, file, reason", [
    (lambda path: path.unlink(), "cmloop_phi1_out_current.txt", "file not found"),
    (garble,                     "cmloop_preset_cmc_voltage.txt", "line 8: non-numeric"),
    (drop_columns,               "cmloop_phi2_out_voltage.txt",
     "9 columns where 6 complex vectors give 18"),
    (swap_runs,                  "cmloop_preset_out_voltage.txt", "voltage run"),
])
def test_common_mode_files_fail(cases, tmp_path, capsys, spoil, file, reason):
    write_cmloop(cases, tmp_path)
    spoil(tmp_path / file)
    assert post.main(["cmloop", str(tmp_path)]) == 1
    assert reason in capsys.readouterr().err


@pytest.mark.parametrize("change, reason", [
    ({"preset_preset": 0.0},      "preset_preset = 0 V is not high"),
    ({"preset_phi2": 1.8},        "preset_phi2 is not low"),
    ({"out_diff_mv_phi1": "abc"}, "out_diff_mv_phi1 = abc is not a number"),
    ({"supply_v_preset": None},   "no line 'supply_v_preset = number'"),
])
def test_common_mode_log_fails(cases, tmp_path, capsys, change, reason):
    log = {name: value for name, value in {**CM_LOG, **change}.items() if value is not None}
    write_cmloop(cases, tmp_path, log=log)
    assert post.main(["cmloop", str(tmp_path)]) == 1
    assert reason in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Transient benches
# ---------------------------------------------------------------------------
EDGE_NS = 50
END_NS  = 300
STOP_NS = 301


def first_order(time, edge, final, tau=TAU):
    return final * (1 - np.exp(-np.clip(time - edge, 0, None) / tau))


def write_outputs(path, time, difference, common=0.0, extra=()):
    common = np.broadcast_to(common, time.shape)
    outputs = [VOCM + common + difference / 2, VOCM + common - difference / 2,
               np.full_like(time, VOCM)]
    write_wrdata(path, time, outputs + list(extra))


def transient_time(stop_ns=STOP_NS):
    return np.linspace(0, stop_ns * NANOSECOND, 20 * stop_ns + 1)


def write_step(folder, final=0.5, common=0.0):
    write_log(folder, ideal_diff_v=0.5, phase_start_ns=EDGE_NS, phase_end_ns=END_NS)
    time = transient_time()
    write_outputs(folder / "step.txt", time, first_order(time, EDGE_NS * NANOSECOND, final),
                  common)
    return folder


def test_step_settling(tmp_path):
    figures = figures_of("step", write_step(tmp_path))
    assert figures["settle_ns"] == pytest.approx(TAU * math.log(1000) / NANOSECOND, rel=0.02)
    assert figures["gain_err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["vocm_err_mv"] == pytest.approx(0, abs=1e-6)


def test_step_gain_error(tmp_path):
    # 100*(0.5 - 0.499)/0.5
    figures = figures_of("step", write_step(tmp_path, final=0.499))
    assert figures["gain_err_pct"] == pytest.approx(0.2, abs=1e-6)


def test_step_common_mode_below_vocm(tmp_path):
    figures = figures_of("step", write_step(tmp_path, common=-15e-3))
    assert figures["vocm_err_mv"] == pytest.approx(15, abs=1e-6)


def test_step_not_settled_at_phase_end(tmp_path, capsys):
    write_step(tmp_path)
    write_log(tmp_path, ideal_diff_v=0.5, phase_start_ns=EDGE_NS, phase_end_ns=EDGE_NS + 10)
    assert post.main(["step", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "settle_ns" not in printed_figures(out)
    assert "from the final value" in not_given(out, "settle_ns")[0]


REFERENCE_V = 0.4996


def write_bigstep(folder, shortfall=0.0):
    write_log(folder, input_ratio=2, phase_start_ns=EDGE_NS, phase_end_ns=END_NS)
    time = transient_time()
    edge = EDGE_NS * NANOSECOND
    write_outputs(folder / "bigstep_reference.txt", time, first_order(time, edge, REFERENCE_V))
    big = first_order(time, edge, 2 * REFERENCE_V)
    write_outputs(folder / "bigstep.txt", time, np.minimum(big, 2 * REFERENCE_V * (1 - shortfall)))
    return folder


def test_big_step_settles_to_twice_reference(tmp_path):
    figures = figures_of("bigstep", write_bigstep(tmp_path))
    assert figures["settle_ns"] == pytest.approx(TAU * math.log(1000) / NANOSECOND, rel=0.02)
    assert figures["final_err_pct"] == pytest.approx(0, abs=1e-6)


def test_clipped_big_step(tmp_path, capsys):
    assert post.main(["bigstep", str(write_bigstep(tmp_path, shortfall=2e-3))]) == 0
    out = capsys.readouterr().out
    figures = printed_figures(out)
    assert "settle_ns" not in figures
    assert "from the final value" in not_given(out, "settle_ns")[0]
    assert figures["final_err_pct"] == pytest.approx(0.2, rel=1e-4)


# ---------------------------------------------------------------------------
# Wake
# ---------------------------------------------------------------------------
WAKE = {"ideal_diff_v": 0.5, "en_rise_ns": 10, "phase_start_ns": 40, "phase_end_ns": 140,
        "reference_start_ns": 160, "reference_end_ns": 260}
WAKE_VECTORS = 11
CURRENT      = 10
PRESET       = 8
VCMI         = 1.0
BALANCE_V    = 0.6
VBIAS        = 0.62
TAIL_V       = 0.245
SUPPLY_V     = 1.8
IDLE_A       = 500e-6
PULSE_A      = 2e-3


def supply_current(time):
    """i(vdd): 500 uA drawn, plus a 2 mA pulse from 12 to 14 ns. ngspice
    counts a drawn current as negative. The pulse edges ramp over 0.1 ns
    centred on 12 and 14 ns, from sample to sample, so that the trapezoid
    rule sees an area of exactly 2 mA x 2 ns."""
    edges = np.array([11.95, 12.05, 13.95, 14.05]) * NANOSECOND
    return -IDLE_A - np.interp(time, edges, [0, PULSE_A, PULSE_A, 0])


def write_wake(folder):
    """en rises at 10 ns and the preset falls through 0.9 V at 30 ns. From
    en, cmc decays to its 0.6 V balance from 12 mV below with 10 ns, the
    output common mode from +8 mV with 5 ns, the OTA input common mode from
    5 mV above vcmi with 20 ns and the tail node rises to 0.245 V from
    0.1 V below with 10 ns. The first phase steps to 0.4996 V from 40 ns,
    which is also the level of the reference phase. The supply sits at
    1.8 V and draws supply_current."""
    write_log(folder, **WAKE)
    time = transient_time(261)
    since_en = np.clip(time - 10 * NANOSECOND, 0, None)

    def settling(start, tau_ns):
        return start * np.exp(-since_en / (tau_ns * NANOSECOND))

    preset = np.interp(time, [0, 29 * NANOSECOND, 31 * NANOSECOND, time[-1]], [1.8, 1.8, 0, 0])
    difference = first_order(time, 40 * NANOSECOND, REFERENCE_V)
    write_outputs(folder / "wake.txt", time, difference, settling(8e-3, 5),
                  extra=(np.full_like(time, VCMI), VCMI + settling(5e-3, 20),
                         BALANCE_V + settling(-12e-3, 10), np.full_like(time, VBIAS),
                         TAIL_V + settling(-0.1, 10), preset,
                         np.full_like(time, SUPPLY_V), supply_current(time)))
    return folder


def test_wake_figures(tmp_path):
    figures = figures_of("wake", write_wake(tmp_path))

    # release 30 - 10 ns; levels 20 ns after en
    assert figures["release_ns"] == pytest.approx(20, abs=1e-6)
    assert figures["cmc_v"] == pytest.approx(BALANCE_V - 12e-3 * math.exp(-2), rel=1e-6)
    assert figures["cmc_err_mv"] == pytest.approx(12 * math.exp(-2), rel=1e-4)
    assert figures["vocm_err_mv"] == pytest.approx(8 * math.exp(-4), rel=1e-4)
    assert figures["vcmi_err_mv"] == pytest.approx(5 * math.exp(-1), rel=1e-4)
    assert figures["tail_vds_v"] == pytest.approx(TAIL_V - 0.1 * math.exp(-2), rel=1e-6)

    # 0.4996*exp(-t/tau) reaches the band 1e-3*0.5 at tau*ln(999.2)
    settle_ns = TAU * math.log(999.2) / NANOSECOND
    assert figures["t_wake_ns"] == pytest.approx(40 + settle_ns - 10, abs=0.01)


def test_wake_balance_is_cmc_at_the_end_of_the_reference_phase(tmp_path):
    # cmc 3 mV higher from 250 ns on moves the balance, not the level at release
    write_wake(tmp_path)
    time, vectors = measure.read_wrdata(tmp_path / "wake.txt", WAKE_VECTORS)
    vectors[5] = vectors[5] + np.where(time >= 250 * NANOSECOND, 3e-3, 0.0)
    write_wrdata(tmp_path / "wake.txt", time, vectors)
    figures = figures_of("wake", tmp_path)
    assert figures["cmc_v"] == pytest.approx(BALANCE_V - 12e-3 * math.exp(-2), rel=1e-6)
    assert figures["cmc_err_mv"] == pytest.approx(3 + 12 * math.exp(-2), rel=1e-4)


def wake_energy_pj(t_wake_ns):
    """From en at 10 ns to 10 ns + t_wake, which holds the whole pulse:
    1.8 V x (500 uA x t_wake + 2 mA x 2 ns). With t_wake = 43.81 ns that is
    1.8 V x (21.91 pC + 4 pC) = 46.63 pJ."""
    charge_c = 500e-6 * t_wake_ns * NANOSECOND + 2e-3 * 2 * NANOSECOND
    return 1.8 * charge_c * 1e12


def test_wake_energy(tmp_path):
    figures = figures_of("wake", write_wake(tmp_path))
    assert figures["energy_pj"] == pytest.approx(wake_energy_pj(figures["t_wake_ns"]), rel=1e-3)


def test_wake_energy_starts_at_en(tmp_path):
    # Nothing is drawn before en at 10 ns. A window from 0 ns to t_wake would
    # then leave out the last 10 ns of draw: 1.8 V x 500 uA x 10 ns = 9 pJ.
    write_wake(tmp_path)
    time, vectors = measure.read_wrdata(tmp_path / "wake.txt", WAKE_VECTORS)
    vectors[CURRENT] = np.where(time < 10 * NANOSECOND, 0.0, vectors[CURRENT])
    write_wrdata(tmp_path / "wake.txt", time, vectors)
    figures = figures_of("wake", tmp_path)
    assert figures["energy_pj"] == pytest.approx(wake_energy_pj(figures["t_wake_ns"]), rel=1e-3)


def test_wake_without_release(tmp_path, capsys):
    write_wake(tmp_path)
    time, vectors = measure.read_wrdata(tmp_path / "wake.txt", WAKE_VECTORS)
    vectors[PRESET] = np.full_like(time, 1.8)
    write_wrdata(tmp_path / "wake.txt", time, vectors)
    assert post.main(["wake", str(tmp_path)]) == 1
    assert "never falls" in capsys.readouterr().err


def test_wake_without_supply_current(tmp_path, capsys):
    # A wake.txt of 10 vectors, i(vdd) missing, has 20 columns, not 22
    write_wake(tmp_path)
    time, vectors = measure.read_wrdata(tmp_path / "wake.txt", WAKE_VECTORS)
    write_wrdata(tmp_path / "wake.txt", time, vectors[:CURRENT])
    assert post.main(["wake", str(tmp_path)]) == 1
    assert "20 columns where 11 real vectors give 22" in capsys.readouterr().err


def test_wake_data_end_before_reference_end(tmp_path, capsys):
    write_wake(tmp_path)
    write_log(tmp_path, **{**WAKE, "reference_end_ns": 261.5})
    assert post.main(["wake", str(tmp_path)]) == 1
    assert "not the end of the reference phase" in capsys.readouterr().err


@pytest.fixture(scope="module")
def wake_run(cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake_run")
    ngspice.run((cases / "post" / "wake_run.sp").read_text(), folder)
    return post.Run(folder, f"{ngspice.BENCH}.out")


def test_wake_run_writes_as_the_bench(cases, design_spec):
    deck = bench.render_signoff_bench("wake", design_spec)
    written = re.findall(r"(?m)^wrdata .*$", deck)
    assert len(written) == 1
    assert written[0] in (cases / "post" / "wake_run.sp").read_text()


def test_wake_run_figures(wake_run):
    # wake_run.sp: release at 30 ns; there cmc is half way from 0.5 V to its
    # 0.6 V balance, the outputs sit at 0.56 V and the OTA inputs at 1.004 V
    # and 0.998 V. The output difference stays at 0, so the first phase is
    # settled at its edge, and 0.5 mA is drawn from 1.8 V over 30 ns.
    figures = post.wake_figures(wake_run)
    assert figures["release_ns"] == pytest.approx(20, abs=0.01)
    assert figures["cmc_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["cmc_err_mv"] == pytest.approx(50, abs=1e-3)
    assert figures["vocm_err_mv"] == pytest.approx(340, abs=1e-3)
    assert figures["vcmi_err_mv"] == pytest.approx(1, abs=1e-3)
    assert figures["tail_vds_v"] == pytest.approx(0.245, abs=1e-6)
    assert figures["t_wake_ns"] == pytest.approx(30, abs=1e-6)
    assert figures["energy_pj"] == pytest.approx(1.8 * 0.5e-3 * 30e-9 * 1e12, rel=1e-6)
    assert figures["idd_settled_ua"] == pytest.approx(500, rel=1e-6)


# ---------------------------------------------------------------------------
# Supply energy
# ---------------------------------------------------------------------------
ENERGY_TIME = np.linspace(0, 10 * NANOSECOND, 101)


def energy_of(start, end):
    """1.8 V and 1 mA drawn over the 10 ns run."""
    supply = np.full_like(ENERGY_TIME, 1.8)
    current = np.full_like(ENERGY_TIME, -1e-3)
    return post.supply_energy_pj(ENERGY_TIME, supply, current, start, end)


def test_energy_over_whole_run():
    # 1.8 V x 1 mA x 10 ns = 18 pJ
    assert energy_of(ENERGY_TIME[0], ENERGY_TIME[-1]) == pytest.approx(18, rel=1e-9)


@pytest.mark.parametrize("start, end", [
    pytest.param(-1e-12, 5 * NANOSECOND, id="starts before the first sample"),
    pytest.param(5 * NANOSECOND, 10 * NANOSECOND + 1e-12, id="ends after the last sample"),
    pytest.param(6 * NANOSECOND, 4 * NANOSECOND, id="ends before it starts"),
])
def test_energy_window_refused(start, end):
    with pytest.raises(MeasureError, match="window"):
        energy_of(start, end)


def test_time_integral_weighs_uneven_steps():
    """A ramp sampled densely on its first half: the integral of t from 0
    to 1 is 0.5, while the mean of the samples would read about 0.27."""
    time = np.concatenate((np.linspace(0, 0.5, 101), [0.75, 1.0]))
    assert post.time_integral(time, time, 0.0, 1.0) == pytest.approx(0.5, rel=1e-9)
    assert post.time_integral(time, time, 0.25, 0.875) == pytest.approx(
        (0.875 ** 2 - 0.25 ** 2) / 2, rel=1e-9)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ac"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_folder_from_environment(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_ac(tmp_path)))
    assert post.main(["ac"]) == 0
    assert "gain_db = 60" in capsys.readouterr().out


def test_unknown_bench(tmp_path, capsys):
    with pytest.raises(SystemExit) as raised:
        post.main(["nosuch", str(write_ac(tmp_path))])
    assert raised.value.code != 0
    assert "invalid choice" in capsys.readouterr().err


def test_figures_printed(cases, tmp_path, capsys):
    write_ac(tmp_path)
    shutil.copy(cases / "post" / "quiet_run.out", tmp_path / "run.log")
    assert post.main(["ac", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines)
    assert printed_figures("\n".join(lines)) == pytest.approx(figures_of("ac", tmp_path),
                                                               rel=1e-5)


def test_module_exit(repository, tmp_path):
    completed = subprocess.run([sys.executable, "-m", "jiago.post", "step", str(tmp_path)],
                               cwd=repository, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "run.log: file not found" in completed.stderr


def test_every_signoff_post_is_known(repository):
    configuration = tomllib.loads((repository / "signoff" / "cds_amp.toml").read_text())
    for bench in configuration["bench"]:
        command = bench["post"].split()
        assert command[:3] == ["python3", "-m", "jiago.post"]
        assert command[3] in post.FIGURES, bench["name"]
