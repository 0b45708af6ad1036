# ===========================================================================
# test_noise.py
# Noise of one CDS sample: the integration against kT/C, the noise post and
# one ngspice run of the noise bench
# ===========================================================================
import math

import numpy as np
import pytest

from jiago import netlist, post, refine, sizing, spec
from jiago.spice import run

BOLTZMANN = 1.380649e-23
KELVIN_27 = 273.15 + 27
QUIET     = {"out_cm_err_mv": 0.42, "out_diff_mv": -0.17, "preset": 0.0}
SPECTRUM  = np.logspace(3, 10, 701)

# ngspice writes the spectrum under the name the post reads for phi1.
KTC_DECK = """* kT/C of one capacitor: 10 kOhm from a source into 1 pF
vin in 0 dc 0 ac 1
r1 in c 10k
c1 c 0 1p
.temp 27
.control
noise v(c) vin dec 100 1k 10g
let total_uv = onoise_total*1e6
echo "total_uv = $&total_uv"
setplot previous
wrdata noise_phi1.txt onoise_spectrum
quit
.endc
.end
"""


# ---------------------------------------------------------------------------
# Integration against kT/C
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def ktc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ktc")
    run.run(KTC_DECK, folder)
    return post.Run(folder, refine.LOG_NAME)


def test_integrated_noise_of_one_capacitor_is_ktc(ktc_run):
    # kT/C = 1.380649e-23 * 300.15 / 1e-12 = 4.1440e-9 V^2, 64.37 uV rms.
    # The RC corner is 1/(2 pi 10k 1p) = 15.9 MHz; the band leaves out
    # (2/pi) (atan(1e3/15.9e6) + atan(15.9e6/10e9)) = 0.1% of the power.
    ktc_uv = math.sqrt(BOLTZMANN * KELVIN_27 / 1e-12) * 1e6
    assert ktc_uv == pytest.approx(64.37, abs=0.01)
    assert post.noise_part_uv(ktc_run, "phi1") == pytest.approx(ktc_uv, rel=0.01)


def test_integral_of_one_capacitor_matches_ngspice(ktc_run):
    assert post.noise_part_uv(ktc_run, "phi1") == pytest.approx(ktc_run.value("total_uv"),
                                                                rel=1e-3)


# ---------------------------------------------------------------------------
# Post of a noise run folder
# ---------------------------------------------------------------------------
def write_spectrum(path, rms_uv, frequency=SPECTRUM):
    """A flat density whose integral over the band is rms_uv: the density
    is rms / sqrt(10 GHz - 1 kHz), and a flat density integrates exactly."""
    density = np.full(frequency.size, rms_uv * 1e-6 / math.sqrt(10e9 - 1e3))
    np.savetxt(path, np.column_stack((frequency, density)), fmt="% .15e")


def write_noise(folder, sampled_uv=30.0, amplify_uv=40.0, **overrides):
    folder.mkdir(parents=True, exist_ok=True)
    values = {f"{name}_{phase}": value for phase in ("phi1", "phi2")
              for name, value in QUIET.items()} | overrides
    (folder / "run.log").write_text("".join(f"{name} = {value}\n"
                                            for name, value in values.items()))
    write_spectrum(folder / "noise_phi1.txt", sampled_uv)
    write_spectrum(folder / "noise_phi2.txt", amplify_uv)
    return folder


def test_parts_sum_in_power(tmp_path):
    # sqrt(30^2 + 40^2) = 50
    figures = post.noise_figures(post.Run(write_noise(tmp_path)))
    assert figures == pytest.approx({"vn_sampled_uvrms": 30.0, "vn_amplify_uvrms": 40.0,
                                     "vn_out_uvrms": 50.0}, rel=1e-9)


def test_missing_spectrum_fails(tmp_path, capsys):
    (write_noise(tmp_path) / "noise_phi2.txt").unlink()
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "noise_phi2.txt: file not found" in capsys.readouterr().err


def test_garbled_spectrum_fails(tmp_path, capsys):
    path = write_noise(tmp_path) / "noise_phi1.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "line 301: non-numeric field" in capsys.readouterr().err


def test_spectrum_short_of_the_band_fails(tmp_path, capsys):
    write_spectrum(write_noise(tmp_path) / "noise_phi2.txt", 40.0, np.logspace(3, 9, 601))
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "noise_phi2.txt: noise density runs from 1000 to 1e+09 Hz, not over the band " \
        "1000 to 1e+10 Hz" in capsys.readouterr().err


def test_static_state_off_gives_no_figure(tmp_path, capsys):
    write_noise(tmp_path, out_cm_err_mv_phi1=12.0)
    assert post.main(["noise", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "vn_sampled_uvrms not given, out_cm_err_mv_phi1 = 12" in printed
    assert "vn_out_uvrms not given, phi1: out_cm_err_mv_phi1 = 12" in printed
    assert "vn_amplify_uvrms = 40\n" in printed


# ---------------------------------------------------------------------------
# One ngspice run
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def noise_run(repository, default_sizing_path, tmp_path_factory, pdk_root):
    folder = tmp_path_factory.mktemp("noise")
    design_spec = spec.load(repository / spec.DEFAULT_SPEC)
    netlist.write_all(default_sizing_path, folder / "netlist")
    deck = refine.deck("noise", design_spec.corner("tt"), design_spec, folder / "netlist")
    run.run(deck, folder / "run")
    return post.Run(folder / "run", refine.LOG_NAME)


@pytest.fixture(scope="module")
def capacitors_ff(default_sizing_path):
    return sizing.load(default_sizing_path)["capacitors"]


def test_noise_run_at_tt(noise_run):
    assert 100 < post.noise_figures(noise_run)["vn_out_uvrms"] < 1000


def test_kit_capacitors_match_sizing(noise_run, capacitors_ff):
    assert noise_run.value("cs_ff") == pytest.approx(capacitors_ff["cs_ff"], rel=1e-3)
    assert noise_run.value("cf_ff") == pytest.approx(capacitors_ff["cf_ff"], rel=1e-3)


def test_sampled_part_near_architecture_estimate(noise_run, capacitors_ff):
    # sqrt(kT (Cs + Cf)) / Cf on each output, times sqrt(2) for the
    # difference: with Cs = Cf = 450 fF at 27 C,
    # sqrt(2 * 1.380649e-23 * 300.15 * 900e-15) / 450e-15 = 191.9 uV.
    # The bench gives less: the band ends at 10 GHz, where the switches' noise
    # has not rolled off, and in phi1 the Cf plates sit on outputs that the
    # OTA drives and the short joins, not on ground.
    cs, cf = (capacitors_ff[name] * 1e-15 for name in ("cs_ff", "cf_ff"))
    estimate_uv = math.sqrt(2 * BOLTZMANN * KELVIN_27 * (cs + cf)) / cf * 1e6
    assert estimate_uv == pytest.approx(191.9, abs=0.1)
    sampled_uv = post.noise_figures(noise_run)["vn_sampled_uvrms"]
    assert sampled_uv == pytest.approx(estimate_uv, rel=0.2)


@pytest.mark.parametrize("phase", ("phi1", "phi2"))
def test_integral_matches_ngspice(noise_run, phase):
    assert post.noise_part_uv(noise_run, phase) == pytest.approx(
        noise_run.value(f"ngspice_total_uv_{phase}"), rel=1e-3)
