# ===========================================================================
# test_swing.py
# Output swing: the linear span finder, the swing post and one ngspice run
# ===========================================================================
import re

import numpy as np
import pytest

from jiago import measure, netlist, post, refine, spec
from jiago.measure import MeasureError, NotLinear
from jiago.spice import run

NANOSECOND  = 1e-9
VOCM        = 0.9
SWEEP       = np.linspace(-1.0, 1.0, 2001)
RAMP_NS     = (100.0, 1100.0)
IDEAL_SLOPE = 2.0


def compressed(x, low_knee=0.5, low_bend=0.1, high_knee=0.5, high_bend=0.1):
    """y = 2x for -low_knee <= x <= high_knee, and beyond each knee a
    quadratic compression y = 2x -+ bend (x -+ knee)^2. There the gain is
    2 - 2 bend |x -+ knee|, so it is 1% below its mid-scale 2 at a distance
    0.01/bend past the knee."""
    above = np.clip(x - high_knee, 0, None)
    below = np.clip(-low_knee - x, 0, None)
    return 2 * x - high_bend * above ** 2 + low_bend * below ** 2


# ---------------------------------------------------------------------------
# Span finder
# ---------------------------------------------------------------------------
def test_known_span():
    # 1% at 0.1 past the knees at +-0.5: x = +-0.6,
    # y = +-(2 * 0.6 - 0.1 * 0.1^2) = +-1.199, span 2.398
    low, high = measure.linear_span(SWEEP, compressed(SWEEP))
    assert low == pytest.approx(-1.199, abs=1e-6)
    assert high == pytest.approx(1.199, abs=1e-6)


def test_earlier_bend_below():
    # low knee at -0.3: x = -0.4, y = -(0.8 - 0.001) = -0.799; high edge 1.199
    low, high = measure.linear_span(SWEEP, compressed(SWEEP, low_knee=0.3))
    assert (low, high) == pytest.approx((-0.799, 1.199), abs=1e-6)


def test_earlier_bend_above():
    # high knee at 0.3: x = 0.4, y = 0.8 - 0.001 = 0.799; low edge -1.199
    low, high = measure.linear_span(SWEEP, compressed(SWEEP, high_knee=0.3))
    assert (low, high) == pytest.approx((-1.199, 0.799), abs=1e-6)


def test_sharper_bend_below():
    # low bend 0.2: 1% at 0.05 past -0.5, y = -(2 * 0.55 - 0.2 * 0.05^2) = -1.0995
    low, high = measure.linear_span(SWEEP, compressed(SWEEP, low_bend=0.2))
    assert (low, high) == pytest.approx((-1.0995, 1.199), abs=1e-6)


def test_decreasing_sweep():
    sweep = SWEEP[::-1]
    low, high = measure.linear_span(sweep, compressed(sweep, low_knee=0.3))
    assert (low, high) == pytest.approx((-0.799, 1.199), abs=1e-6)


def test_band_held_to_the_end_of_the_sweep_fails():
    with pytest.raises(MeasureError, match="sweep is too narrow"):
        measure.linear_span(SWEEP, 2 * SWEEP)


def test_band_held_to_one_end_fails():
    # the high knee at 0.95 puts the 1% point at 1.05, past the sweep
    with pytest.raises(MeasureError, match="sweep is too narrow"):
        measure.linear_span(SWEEP, compressed(SWEEP, high_knee=0.95))


def test_too_few_points_fail():
    sweep = np.linspace(-1.0, 1.0, 49)
    with pytest.raises(MeasureError, match="49 points, fewer than 50"):
        measure.linear_span(sweep, compressed(sweep))


def test_clipped_output_is_not_linear():
    # a slope of 0.01 everywhere, under the least gain 0.5
    with pytest.raises(NotLinear, match="mid-scale is 0.01, not above 0.5"):
        measure.linear_span(SWEEP, 0.01 * compressed(SWEEP) / 2, least_gain=0.5)


def test_gain_bending_at_mid_scale_is_not_linear():
    # y = 100 x^3 + x has gain 1 + 300 x^2, 1% above its mid-scale 1 at
    # |x| = (0.01/300)^0.5 = 0.0058: 0.012 wide, under the window of 1% of 2 V
    with pytest.raises(NotLinear, match="less than one window"):
        measure.linear_span(SWEEP, 100 * SWEEP ** 3 + SWEEP)


def test_sweep_without_mid_scale_fails():
    sweep = np.linspace(0.1, 1.0, 1001)
    with pytest.raises(MeasureError, match="does not hold mid-scale"):
        measure.linear_span(sweep, compressed(sweep))


# ---------------------------------------------------------------------------
# Post of a swing run folder
# ---------------------------------------------------------------------------
def write_swing(folder, curve=compressed):
    """A run from 0 to 1200 ns: the input difference sits at 0 until the
    ramp at 100 ns, jumps to -1 and crosses to +1 at 1100 ns, and stays
    there; outside the ramp it is not monotonic, so the post must keep to
    the ramp."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(f"ideal_slope = {IDEAL_SLOPE}\nramp_start_ns = {RAMP_NS[0]}\n"
                                    f"ramp_end_ns = {RAMP_NS[1]}\n")
    before = np.linspace(0, 99, 100) * NANOSECOND
    after = np.linspace(1101, 1200, 100) * NANOSECOND
    time = np.concatenate((before, np.linspace(*RAMP_NS, SWEEP.size) * NANOSECOND, after))
    difference = np.concatenate((np.zeros(100), SWEEP, np.ones(100)))
    output = curve(difference)
    columns = []
    for vector in (VOCM + output / 2, VOCM - output / 2,
                   VOCM + difference / 2, VOCM - difference / 2):
        columns += [time, vector]
    np.savetxt(folder / "swing.txt", np.column_stack(columns), fmt="% .15e")
    return folder


def test_swing_figure(tmp_path):
    # the known span of test_known_span: 1.199 - (-1.199)
    figures = post.swing_figures(post.Run(write_swing(tmp_path)))
    assert figures["vpp_diff"] == pytest.approx(2.398, abs=1e-6)


def test_clipped_output_is_missed(tmp_path, capsys):
    # An output stuck at 0.3 V has slope 0, not above half the ideal 2. The
    # fitted slope comes out as rounding noise of either sign, not exactly 0.
    write_swing(tmp_path, curve=lambda x: np.full_like(x, 0.3))
    assert post.main(["swing", str(tmp_path)]) == 0
    found = re.search(r"vpp_diff not given, incremental gain at mid-scale is (\S+), "
                      r"not above 1 in magnitude", capsys.readouterr().out)
    assert found
    assert abs(float(found.group(1))) < 1e-9


def test_missing_swing_data_fails(tmp_path, capsys):
    (write_swing(tmp_path) / "swing.txt").unlink()
    assert post.main(["swing", str(tmp_path)]) == 1
    assert "swing.txt: file not found" in capsys.readouterr().err


def test_garbled_swing_data_fails(tmp_path, capsys):
    path = write_swing(tmp_path) / "swing.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["swing", str(tmp_path)]) == 1
    assert "line 501: non-numeric field" in capsys.readouterr().err


def test_ramp_past_the_data_fails(tmp_path, capsys):
    write_swing(tmp_path)
    (tmp_path / "run.log").write_text(f"ideal_slope = {IDEAL_SLOPE}\nramp_start_ns = 100\n"
                                      "ramp_end_ns = 1300\n")
    assert post.main(["swing", str(tmp_path)]) == 1
    assert "not the ramp" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# One ngspice run
# ---------------------------------------------------------------------------
def test_swing_run_at_tt(repository, default_sizing_path, tmp_path, pdk_root):
    design_spec = spec.load(repository / spec.DEFAULT_SPEC)
    netlist.write_all(default_sizing_path, tmp_path / "netlist")
    deck = refine.deck("swing", design_spec.corner("tt"), design_spec, tmp_path / "netlist")
    run.run(deck, tmp_path / "run")
    figures = post.swing_figures(post.Run(tmp_path / "run", refine.LOG_NAME))
    assert 0.5 < figures["vpp_diff"] < 3.6
