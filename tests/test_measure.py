# ===========================================================================
# test_measure.py
# Bench measurements on ideal loops and synthetic waveforms
# ===========================================================================
import math

import numpy as np
import pytest

from jiago import measure
from jiago.measure import MeasureError, NotSettled, Unstable
from jiago.spice import run

# Two-pole loop of tests/cases/measure
#   A0 = gm1*R1 * gm2*R2 = 1m*1meg * 0.1m*10k = 1000
#   f1 = 1/(2*pi*R1*C1)  = 1/(2*pi*1meg*159.155p) = 1.000 kHz
#   f2 = 1/(2*pi*R2*Cin) = 1/(2*pi*10k*10p)       = 1.592 MHz
# The second pole is the loop input loading the output across the cut.
A0    = 1000
F1_HZ = 1 / (2 * math.pi * 1e6 * 159.155e-12)
F2_HZ = 1 / (2 * math.pi * 10e3 * 10e-12)


def hand_margin():
    """|T| = 1 where (1 + x/f1^2)(1 + x/f2^2) = A0^2 with x = f^2:
    fc = 876.05 kHz and PM = 180 - atan(fc/f1) - atan(fc/f2) = 61.24 deg."""
    a = 1 / (F1_HZ * F2_HZ) ** 2
    b = 1 / F1_HZ ** 2 + 1 / F2_HZ ** 2
    c = 1 - A0 ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossover / F1_HZ) + math.atan(crossover / F2_HZ))


def probe(cases, folder, name, count, replace=()):
    text = (cases / "measure" / f"{name}.sp").read_text()
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    run.run(text, folder)
    frequency, voltage_run = measure.read_wrdata(folder / "voltage_run.txt", count,
                                                 complex_values=True)
    current_frequency, current_run = measure.read_wrdata(folder / "current_run.txt", count,
                                                         complex_values=True)
    assert list(current_frequency) == list(frequency)
    return frequency, {"voltage_run": voltage_run, "current_run": current_run}


def loop_gain(runs, reading=measure.single_ended, injected_at="fwd"):
    return measure.return_ratio(reading(runs["voltage_run"]), reading(runs["current_run"]),
                                injected_at)


# ---------------------------------------------------------------------------
# Loop gain on ideal loops
# ---------------------------------------------------------------------------
def test_two_pole_loop_margin(cases, tmp_path):
    frequency, runs = probe(cases, tmp_path, "two_pole_loop", 3)
    margin, crossover = measure.phase_margin(frequency, loop_gain(runs))
    assert margin == pytest.approx(hand_margin(), abs=1)
    assert crossover == pytest.approx(876.05e3, rel=0.01)

    # Voltage injection alone misses the loading pole
    voltage = runs["voltage_run"]
    voltage_only, _ = measure.phase_margin(frequency, -voltage[0] / voltage[1])
    assert voltage_only > hand_margin() + 20


def test_inverted_loop_is_unstable(cases, tmp_path):
    frequency, runs = probe(cases, tmp_path, "two_pole_loop", 3,
                            [(".param feedback_sign = 1", ".param feedback_sign = -1")])
    with pytest.raises(Unstable, match="positive feedback"):
        measure.phase_margin(frequency, loop_gain(runs))


def test_differential_loop_margin(cases, tmp_path):
    frequency, runs = probe(cases, tmp_path, "two_pole_loop_differential", 6)
    margin, _ = measure.phase_margin(frequency, loop_gain(runs, measure.differential))
    assert margin == pytest.approx(hand_margin(), abs=1)


# The deck puts the probe current into the ret side, as the cmloop bench does
# at the OTA outputs; moved to the fwd side it must read the same.
@pytest.mark.parametrize("injected_at", ["ret", "fwd"])
def test_common_mode_loop_margin(cases, tmp_path, injected_at):
    moved = [(f"iinj{side} 0    ret{side}", f"iinj{side} 0    fwd{side}") for side in "pn"]
    frequency, runs = probe(cases, tmp_path, "two_pole_loop_common_mode", 6,
                            moved if injected_at == "fwd" else ())
    margin, crossover = measure.phase_margin(
        frequency, loop_gain(runs, measure.common_mode, injected_at))
    assert margin == pytest.approx(hand_margin(), abs=1)
    assert crossover == pytest.approx(876.05e3, rel=0.01)


def test_injected_at_unknown_side(cases, tmp_path):
    _, runs = probe(cases, tmp_path, "two_pole_loop", 3)
    with pytest.raises(MeasureError, match="neither"):
        loop_gain(runs, injected_at="gate")


def test_swapped_runs(cases, tmp_path):
    _, runs = probe(cases, tmp_path, "two_pole_loop", 3)
    with pytest.raises(MeasureError, match="voltage run"):
        measure.return_ratio(measure.single_ended(runs["current_run"]),
                             measure.single_ended(runs["voltage_run"]))


# ---------------------------------------------------------------------------
# Phase margin near zero
# ---------------------------------------------------------------------------
def three_pole_gain(gain):
    """T = A/(1 + jf/1 MHz)^3. The phase is -180 deg at f = tan(60 deg) MHz,
    where |T| = A/8, so A = 8 leaves no margin."""
    frequency = np.logspace(3, 9, 1201)
    return frequency, gain / (1 + 1j * frequency / 1e6) ** 3


def test_one_degree_margin():
    # 3*atan(u) = 179 deg, u = tan(59.667 deg) = 1.7090, A = (1 + u^2)^1.5 = 7.7633
    u = math.tan(math.radians(179 / 3))
    margin, crossover = measure.phase_margin(*three_pole_gain((1 + u * u) ** 1.5))
    assert margin == pytest.approx(1, abs=0.05)
    assert crossover == pytest.approx(u * 1e6, rel=1e-3)


def test_just_past_zero_margin():
    # A = 8.1: u = 1.7416 and the phase at crossover is -180.41 deg
    with pytest.raises(Unstable, match="phase margin"):
        measure.phase_margin(*three_pole_gain(8.1))


@pytest.mark.parametrize("gain, reason", [
    (0.5, "starts below"),
    (1e9, "never falls"),
])
def test_margin_without_crossing(gain, reason):
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match=reason):
        measure.phase_margin(frequency, gain / (1 + 1j * frequency / 1e6))


@pytest.mark.parametrize("margins", [
    {"sample": 62.0, "amplify": 48.5},
    {"amplify": 48.5, "sample": 62.0},
])
def test_worst_of_phases(margins):
    assert measure.worst_of_phases(margins) == ("amplify", 48.5)


def test_worst_of_no_phases():
    with pytest.raises(MeasureError):
        measure.worst_of_phases({})


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------
TAU  = 1e-9
EDGE = 2e-9


def first_order(end, tau=TAU, points_per_tau=100):
    time = np.linspace(0, end, int(round(end / tau * points_per_tau)) + 1)
    value = np.where(time < EDGE, 0.0, 1 - np.exp(-(time - EDGE) / tau))
    return time, value


def test_first_order_settling():
    time, value = first_order(EDGE + 10 * TAU)
    settling = measure.settling_time(time, value, EDGE, EDGE + 10 * TAU, 1.0, 1.0)
    assert settling == pytest.approx(TAU * math.log(1e3), rel=0.01)


def test_late_ring_sets_last_exit():
    end = EDGE + 20 * TAU
    time, value = first_order(end)

    # One cycle of ring, three bands high, from 12 tau. It last leaves the
    # band where sin = -1/3 on its way back, at 12 tau + (1 - asin(1/3)/(2*pi)) tau.
    start = EDGE + 12 * TAU
    ring = np.where((time >= start) & (time <= start + TAU),
                    3e-3 * np.sin(2 * math.pi * (time - start) / TAU), 0.0)
    settling = measure.settling_time(time, value + ring, EDGE, end, 1.0, 1.0)
    expected = 12 * TAU + (1 - math.asin(1 / 3) / (2 * math.pi)) * TAU
    assert settling == pytest.approx(expected, rel=1e-3)


def test_never_leaves_band():
    time = np.linspace(0, 1e-8, 101)
    assert measure.settling_time(time, np.full(101, 1.0002), 1e-9, 1e-8, 1.0, 1.0) == 0


@pytest.mark.parametrize("window_taus", [5, 7.5])
def test_phase_ends_before_settling(window_taus):
    # 5 tau: outside the band at end; 7.5 tau: inside from 6.9 tau, after
    # the last fifth starts at 6 tau
    end = EDGE + window_taus * TAU
    time, value = first_order(end)
    with pytest.raises(NotSettled):
        measure.settling_time(time, value, EDGE, end, 1.0, 1.0)


def test_clipped_output():
    end = EDGE + 10 * TAU
    time, value = first_order(end)
    with pytest.raises(NotSettled, match="final value"):
        measure.settling_time(time, np.minimum(value, 0.95), EDGE, end, 1.0, 1.0)


def test_window_past_data():
    time, value = first_order(EDGE + 5 * TAU)
    with pytest.raises(MeasureError, match="not the window"):
        measure.settling_time(time, value, EDGE, EDGE + 10 * TAU, 1.0, 1.0)


def test_settled_value():
    time = np.linspace(0, 1, 11)
    assert measure.settled_value(time, time, 0.5, 1.0) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        measure.settled_value(time, time, 0.52, 0.58)


# ---------------------------------------------------------------------------
# Final error and slew
# ---------------------------------------------------------------------------
def test_final_error_pct():
    assert measure.final_error_pct(0.999, 1.0) == pytest.approx(0.1)
    with pytest.raises(MeasureError, match="ideal value is 0"):
        measure.final_error_pct(0.001, 0.0)
    with pytest.raises(MeasureError):
        measure.final_error_pct(math.nan, 1.0)


@pytest.mark.parametrize("direction", [1, -1])
def test_slew_of_ramp(direction):
    # 0.8 V ramp at 20 V/us from 10 ns, flat after 50 ns
    time = np.linspace(0, 100e-9, 1001)
    value = 0.9 + direction * np.clip((time - 10e-9) * 20e6, 0, 0.8)
    assert measure.slew_rate(time, value, 5e-9, 90e-9) == pytest.approx(20e6, rel=1e-6)


def test_slew_without_crossing():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="crossings"):
        measure.slew_rate(time, np.full(1001, 0.9), 5e-9, 90e-9)


# ---------------------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------------------
def test_read_real_wrdata(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0.0 1.0 0.0 -2.0 \n 1.0e-9 1.5 1.0e-9 -2.5 \n")
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert list(scale) == [0, 1e-9]
    assert list(first) == [1.0, 1.5]
    assert list(second) == [-2.0, -2.5]


def test_missing_wrdata(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("text, reason", [
    ("",                            "empty"),
    (" 1.0 2.0 3.0\n 2.0 2.0x 0.0\n", "line 2: non-numeric"),
    (" 1.0 2.0 3.0\n 2.0 2.0\n",      "line 2: 2 columns"),
])
def test_broken_wrdata(tmp_path, text, reason):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason) as raised:
        measure.read_wrdata(path, 1, complex_values=True)
    assert str(path) in str(raised.value)


def test_wrdata_scales_disagree(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.0 1.1 2.0\n")
    with pytest.raises(MeasureError, match="line 2: scale columns disagree"):
        measure.read_wrdata(path, 2)
