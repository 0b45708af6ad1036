# ===========================================================================
# test_mc.py
# The mc bench's figures, its ngspice runs and the Monte Carlo summary
# ===========================================================================
import math
import re

import numpy as np
import pytest

from jiago import mc, post, refine, spec
from jiago.mc import McError
from jiago.measure import MeasureError
from jiago.spice import run

QUIET       = {"out_cm_err_mv": 0.42, "out_diff_mv": -0.17, "preset": 0.0,
               "servo_offset_mv": -1.25}
FREQUENCY   = np.array([1e3, 480.5e3, 960e3])
# |600 + 800j| = 1000 at 1 kHz, |-60j| = 60 at 960 kHz
DIFFERENTIAL = np.array([600 + 800j, 100 - 100j, -60j])
# |-0.3 + 0.4j| = 0.5 at 1 kHz
COMMON_MODE  = np.array([-0.3 + 0.4j, 1e-3, 1e-3])
# |0.036 - 0.048j| = 0.06 at 960 kHz
SUPPLY       = np.array([1e-3, 1e-3, 0.036 - 0.048j])


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------
def write_log(folder, **values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n"
                                            for name, value in values.items()))
    return folder


def write_gain(path, gain):
    gain = np.asarray(gain, dtype=complex)
    np.savetxt(path, np.column_stack([FREQUENCY, gain.real, gain.imag]), fmt="% .15e")


def write_mc(folder, differential=DIFFERENTIAL, common=COMMON_MODE, supply=SUPPLY, **log):
    write_log(folder, **{**QUIET, **log})
    for stem, gain in (("dm", differential), ("cm", common), ("vdd", supply)):
        write_gain(folder / f"mc_{stem}.txt", gain)
    return folder


def figures_of(folder):
    return post.FIGURES["mc"](post.Run(folder))


# ---------------------------------------------------------------------------
# Post
# ---------------------------------------------------------------------------
def test_rejection_ratios(tmp_path):
    # cmrr: 20 log10(1000 / 0.5) = 20 log10(2000) = 66.0206 dB
    # psrr: 20 log10(60 / 0.06) = 20 log10(1000) = 60 dB
    figures = figures_of(write_mc(tmp_path))
    assert figures["cmrr_db"] == pytest.approx(66.0206, abs=1e-4)
    assert figures["psrr_db"] == pytest.approx(60.0, abs=1e-9)


def test_rejection_ratios_with_the_gains_swapped(tmp_path):
    # the differential gain is the numerator: 20 log10(0.5 / 1000) = -66.0206 dB
    # and 20 log10(0.06 / 60) = -60 dB
    small = np.array([-0.3 + 0.4j, 1.0, 0.036 - 0.048j])
    figures = figures_of(write_mc(tmp_path, differential=small, common=DIFFERENTIAL,
                                  supply=DIFFERENTIAL))
    assert figures["cmrr_db"] == pytest.approx(-66.0206, abs=1e-4)
    assert figures["psrr_db"] == pytest.approx(-60.0, abs=1e-4)


def test_offset_keeps_the_servo_sign(tmp_path):
    assert figures_of(write_mc(tmp_path))["offset_mv"] == -1.25


@pytest.mark.parametrize("stem, gain, hertz", [
    ("common", np.array([0, 1e-3, 1e-3]), "1000"),
    ("supply", np.array([1e-3, 1e-3, 0]), "960000"),
])
def test_zero_denominator_fails(tmp_path, stem, gain, hertz):
    with pytest.raises(MeasureError, match=f"gain at {hertz} Hz is zero"):
        figures_of(write_mc(tmp_path, **{stem: gain}))


def test_rounding_floor_is_missed(tmp_path):
    # nominal devices: 1e-13 of the differential gain is 260 dB, above 160 dB
    figures = figures_of(write_mc(tmp_path, common=DIFFERENTIAL * 1e-13))
    assert isinstance(figures["cmrr_db"], post.Missed)
    assert "cmrr_db 260 dB is above 160 dB" in figures["cmrr_db"].reason
    assert figures["psrr_db"] == pytest.approx(60.0, abs=1e-9)


def test_static_state_off_misses_every_figure(tmp_path):
    figures = figures_of(write_mc(tmp_path, out_cm_err_mv=22.8))
    assert all(isinstance(figures[name], post.Missed) for name in mc.FIGURES)
    assert "more than 10 mV off" in figures["offset_mv"].reason


def test_frequency_not_in_the_run(tmp_path):
    write_mc(tmp_path)
    for stem in ("dm", "cm", "vdd"):
        path = tmp_path / f"mc_{stem}.txt"
        path.write_text(path.read_text().replace("9.600000000000000e+05", "9.700000000000000e+05"))
    with pytest.raises(MeasureError, match="no single point at 960000 Hz"):
        figures_of(tmp_path)


@pytest.mark.parametrize("damage", ["garbled", "missing", "nan"])
def test_damaged_output_fails_the_post(tmp_path, capsys, damage):
    write_mc(tmp_path)
    path = tmp_path / "mc_cm.txt"
    if damage == "garbled":
        path.write_text("1e3 abc 0\n")
    elif damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("-3.000000000000000e-01", "nan", 1))
    assert post.main(["mc", str(tmp_path)]) == 1
    assert "mc_cm.txt" in capsys.readouterr().err


def test_printed_figures(tmp_path, capsys):
    assert post.main(["mc", str(write_mc(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert re.findall(r"^([a-z_]+) = ", out, re.M) == ["offset_mv", "cmrr_db", "psrr_db"]


# ---------------------------------------------------------------------------
# Statistics and summary
# ---------------------------------------------------------------------------
def test_statistics_of_known_samples():
    # mean (1 + 2 + 3 + 6)/4 = 3; deviations -2, -1, 0, 3 square to 4 + 1 + 0 + 9
    # = 14, so sigma = sqrt(14/3) = 2.1602
    found = mc.statistics([1.0, 2.0, 3.0, 6.0])
    assert (found.count, found.mean, found.low, found.high) == (4, 3.0, 1.0, 6.0)
    assert found.sigma == pytest.approx(math.sqrt(14 / 3), rel=1e-12)


def test_statistics_need_two_values():
    with pytest.raises(McError, match="two values or more, not 1"):
        mc.statistics([1.0])


FOUND = {1: {"offset_mv": 1.0, "cmrr_db": 70.0, "psrr_db": 55.0},
         2: MeasureError("mc_cm.txt: file not found"),
         3: {"offset_mv": 3.0, "cmrr_db": post.Missed("out_cm_err_mv = 22.8, more than 10 mV off"),
             "psrr_db": 57.0}}


def test_sample_without_figures_is_counted():
    values, missing = mc.split(FOUND, "cmrr_db")
    assert values == [70.0]
    assert missing == {2: "no run figures (mc_cm.txt: file not found)",
                       3: "out_cm_err_mv = 22.8, more than 10 mV off"}


def test_summary_prints_every_sample_without_a_figure():
    text = mc.summary_text(FOUND, 3)
    assert "offset_mv: 2 samples gave a figure, 1 gave none" in text
    assert "cmrr_db: 1 samples gave a figure, 2 gave none" in text
    assert "seed 2: no run figures (mc_cm.txt: file not found)" in text
    assert "seed 3: out_cm_err_mv = 22.8, more than 10 mV off" in text
    assert "no statistics: a sample sigma needs two values or more, not 1" in text


# ---------------------------------------------------------------------------
# Decks and ngspice runs
# ---------------------------------------------------------------------------
def test_sample_header_is_signoffs(design_spec, netlist_dir, pdk_root):
    # signoff's tt_sample_3: the switch on before the models, the seed after
    # them, and the parameters again before .end
    lines = mc.sample_deck(design_spec.corner("tt"), design_spec, netlist_dir, 3).splitlines()
    assert lines[1] == ".param MC_MM_SWITCH=1"
    assert ".option seed=3" in lines
    assert ".param MC_MM_SWITCH=0" not in lines
    assert lines[-7:] == [".param vdd=1.8", ".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0",
                          ".param corner_factor=1", ".param process_mc_factor=1",
                          ".param mismatch_factor=1", ".end"]


def ngspice_figures(text, folder):
    run.run(text, folder)
    return post.FIGURES["mc"](post.Run(folder, f"{run.BENCH}.out"))


def test_nominal_run(design_spec, netlist_dir, tmp_path, pdk_root):
    text = refine.deck("mc", design_spec.corner("tt"), design_spec, netlist_dir)
    figures = ngspice_figures(text, tmp_path)
    assert math.isfinite(figures["offset_mv"]) and abs(figures["offset_mv"]) < 1e-3
    for name in ("cmrr_db", "psrr_db"):
        assert "rounding floor" in figures[name].reason


@pytest.fixture(scope="module")
def mismatch_folder(design_spec, netlist_dir, tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("seed_3")
    run.run(mc.sample_deck(design_spec.corner("tt"), design_spec, netlist_dir, 3), folder)
    return folder


def test_mismatch_run(mismatch_folder):
    figures = mc.sample_figures(mismatch_folder)
    assert all(isinstance(figures[name], float) and math.isfinite(figures[name])
               for name in mc.FIGURES)
    assert 0.01 < abs(figures["offset_mv"]) < 50


def test_offset_sign(mismatch_folder):
    # With gain A and servo gain 1000 the output keeps A/(1 + 1000 A) of the
    # offset, 1/1000 of it: same sign, so a positive offset drives the
    # output positive with the gates equal.
    found = post.Run(mismatch_folder, f"{run.BENCH}.out")
    assert found.value("servo_offset_mv") == pytest.approx(
        1000 * found.value("out_diff_mv"), rel=1e-3)


def test_three_samples(tmp_path, repository, default_sizing_path, capsys, pdk_root):
    status = mc.main(["--samples", "3", "--out", str(tmp_path), "--workers", "3",
                      "--sizing", str(default_sizing_path),
                      "--spec", str(repository / spec.DEFAULT_SPEC)])
    text = (tmp_path / "summary.txt").read_text()
    counts = re.findall(r"^([a-z_]+): (\d+) samples gave a figure, (\d+) gave none$", text, re.M)
    assert [name for name, _, _ in counts] == list(mc.FIGURES)
    assert all(int(given) + int(none) == 3 for _, given, none in counts)
    assert status == (1 if any(int(none) for _, _, none in counts) else 0)
    assert all((tmp_path / f"{name}.png").stat().st_size > 0 for name in mc.FIGURES)
