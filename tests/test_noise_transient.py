# ===========================================================================
# test_noise_transient.py
# The method of the noise bench against a transient-noise run of cds_amp,
# both driven by one known white source on vres
# ===========================================================================
"""ngspice has no device noise in a transient, only independent TRNOISE
sources. So one white source on vres stands in for the device noise in
both: the noise bench's two transfers, from vres to the sampled charge
(phi1) and to the phi2 output, are weighed with the source's density and
summed in power, as jiago.post.noise_figures sums the two parts, and that is
compared with the spread of the differential output at the end of each phi2
of a run of many readout slots."""

import dataclasses
import math
import re

import numpy as np
import pytest

from jiago import bench, measure, post, refine
from jiago.spice import models, run

AMPLITUDE_V  = 1e-3
# Not a divisor of the 155 ns slot, so that the sample instants fall at every
# point of the source's intervals (test_sample_instants_spread_over_intervals)
INTERVAL_NS  = 9.9
SEED         = 1
SLOTS        = 130
# Slots left out at the start, while the common mode wakes up
WAKE_SLOTS   = 10
AMPLIFY_NS   = 100.0
# en low for 1 us, not the slot's 10 us: the off state is a DC state, and
# ngspice puts a breakpoint at each of the source's sample instants, so a
# longer off stretch only costs run time
OFF_NS       = 1000.0
RATIO_LIMITS = (0.75, 1.33)

# The noise bench's noise analyses become AC analyses of the same sweep, in
# the test rather than a template, because the bench must stay as signoff
# runs it: vres already has `ac 1`, so v(sampled) and v(outp,outn) are the
# transfers from vres of the phi1 and phi2 states.
NOISE_ANALYSIS = re.compile(
    r"^noise (v\(\S+?\)) vres (dec \d+ \S+ \S+)$.*?"
    r"^wrdata noise_(phi\d)\.txt onoise_spectrum$", re.MULTILINE | re.DOTALL)
TRANSFER = r"ac \2\nlet transfer_\3 = mag(\1/v(vres))\nwrdata transfer_\3.txt transfer_\3"

TRNOISE_DECK = """* trnoise source alone
vn n 0 dc 0 trnoise({amplitude} {interval}n 0 0)
rn n 0 1k
.option seed={seed}
.control
tran {interval}n {stop}n 0 {interval}n
wrdata trnoise.txt v(n)
quit
.endc
.end
"""


def source_density(frequency):
    """One-sided density of trnoise(NA NT 0 0), in V^2/Hz. ngspice draws a
    gaussian value of variance NA^2 every NT and joins the values by
    straight lines (test_trnoise_joins_its_samples_by_straight_lines); a
    held white sequence has the density 2 NA^2 NT sinc^2(f NT), and the
    straight lines, a triangle of width 2 NT, filter it by sinc^2 once more.
    Over all f, 2 NA^2 NT integral sinc^4(f NT) df = (2/3) NA^2, the mean
    variance of the lines."""
    interval = INTERVAL_NS * 1e-9
    return 2 * AMPLITUDE_V ** 2 * interval * np.sinc(frequency * interval) ** 4


# ---------------------------------------------------------------------------
# The source itself
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def trnoise_wave(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trnoise")
    run.run(TRNOISE_DECK.format(amplitude=AMPLITUDE_V, interval=INTERVAL_NS, seed=SEED,
                                stop=20000 * INTERVAL_NS), folder)
    time, (value,) = measure.read_wrdata(folder / "trnoise.txt", 1)
    return time, value


@pytest.mark.parametrize("fraction", (0.0, 0.25, 0.5))
def test_trnoise_joins_its_samples_by_straight_lines(trnoise_wave, fraction):
    # At a fraction u of an interval, between independent samples a and b,
    # the line (1 - u) a + u b has variance ((1 - u)^2 + u^2) NA^2:
    # NA^2 on the samples, 0.625 NA^2 at a quarter, 0.5 NA^2 half way.
    # The 19,990 values give the variance to about sqrt(2/19990) = 1%.
    time, value = trnoise_wave
    instants = (np.arange(5, 19995) + fraction) * INTERVAL_NS * 1e-9
    variance = np.var(np.interp(instants, time, value), ddof=1)
    expected = ((1 - fraction) ** 2 + fraction ** 2) * AMPLITUDE_V ** 2
    assert variance == pytest.approx(expected, rel=0.05)


# ---------------------------------------------------------------------------
# Method: the noise bench's transfers from vres
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def method_powers(design_spec, netlist_dir, tmp_path_factory, pdk_root):
    """Output noise power of the phi1 and phi2 parts, in V^2, as the noise
    bench's post integrates them over its band, for the source on vres."""
    deck = refine.deck("noise", design_spec.corner("tt"), design_spec, netlist_dir)
    deck, count = NOISE_ANALYSIS.subn(TRANSFER, deck)
    assert count == 2, f"the noise bench has {count} noise analyses of vres, not 2"
    folder = tmp_path_factory.mktemp("transfer")
    run.run(deck, folder)
    powers = {}
    for phase in ("phi1", "phi2"):
        frequency, (transfer,) = measure.read_wrdata(folder / f"transfer_{phase}.txt", 1)
        density = np.sqrt(source_density(frequency)) * transfer
        powers[phase] = measure.rms_noise(frequency, density, *post.NOISE_BAND_HZ) ** 2
    return powers


# ---------------------------------------------------------------------------
# Transient: many readout slots of cds_amp with the source on vres
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def slot(design_spec):
    return dataclasses.replace(bench.slot_for(design_spec), en_rise=OFF_NS, phi2=AMPLIFY_NS)


def test_sample_instants_spread_over_intervals(slot):
    # Between the source's samples its variance is ((1 - u)^2 + u^2) NA^2 at
    # a fraction u of an interval; source_density holds the mean over u,
    # 2/3 NA^2. The phase of the sampled charge, phi1e opening, and the end
    # of phi2 must see that mean, not one point of the interval: the slot
    # is 155 / 9.9 = 15.66 intervals, so u moves on 0.66 each slot.
    kept = slot.phases(SLOTS)[WAKE_SLOTS:]
    for instant in ("phi1e_fall", "phi2_fall"):
        fraction = np.array([getattr(phases, instant) for phases in kept]) / INTERVAL_NS % 1
        assert np.mean((1 - fraction) ** 2 + fraction ** 2) == pytest.approx(2 / 3, rel=0.01)


@pytest.fixture(scope="module")
def readouts(cases, design_spec, netlist_dir, slot, tmp_path_factory, pdk_root):
    """Differential and common-mode output at the end of each phi2, in V."""
    template = bench.environment().from_string(
        (cases / "noise_transient" / "trnoise.sp.j2").read_text())
    text = template.render(name="trnoise", s=slot, slots=SLOTS, seed=SEED,
                           signal=bench.SIGNAL_LEVEL, amplitude=AMPLITUDE_V,
                           interval=INTERVAL_NS, max_step=min(INTERVAL_NS, slot.max_step))
    folder = tmp_path_factory.mktemp("trnoise_slots")
    corner = design_spec.corner("tt")
    header = models.corner_header(corner.process, corner.res, corner.cap)
    run.run(bench.standalone_deck("trnoise", corner, design_spec, netlist_dir, header,
                                  "transient-noise check of the noise bench", text=text), folder)
    time, (outp, outn) = measure.read_wrdata(folder / "trnoise.txt", 2)
    ends = np.array([phases.phi2_fall for phases in slot.phases(SLOTS)]) * 1e-9
    difference = np.interp(ends, *measure.waveform(time, outp - outn))
    common = np.interp(ends, time, 0.5 * (outp + outn))
    return difference[WAKE_SLOTS:], common[WAKE_SLOTS:]


def test_common_mode_has_woken_before_the_kept_slots(readouts, design_spec):
    # The switched-capacitor CMFB brings the common mode up from about 50 mV
    # low at the first phi2; the kept slots must sit in the post's static
    # band. With vres = vsig and matched halves the differential output
    # without the source was 0 at the end of every phi2 when written, so the
    # spread below is the source's alone.
    _, common = readouts
    vocm = design_spec.input_range.vocm_v(design_spec.corner("tt").vdd)
    assert np.max(np.abs(common - vocm)) * 1e3 < post.STATIC_LIMIT_MV


def test_transient_spread_matches_method(readouts, method_powers):
    # sigma_method = sqrt(P_phi1 + P_phi2), P = integral S(f) |H(f)|^2 df
    # over 1 kHz to 10 GHz with S from source_density. The two values that
    # one readout takes of vres, when phi1e opens and when phi2 ends, lie
    # 104.5 ns apart, more than the 2 NT over which the source's lines
    # correlate, so the two parts are independent and add in power. The
    # sample deviation of 120 values is good to about 1/sqrt(2 * 119) = 6.5%.
    # When written, at tt with seed 1: P_phi1 = 6.660e-7 V^2 and
    # P_phi2 = 6.002e-7 V^2, so sigma_method = 1125.3 uV and phi1 holds
    # 52.6% of the power; sigma_transient = 1164.9 uV, ratio 1.035. The
    # method without its phi2 part would give 1.035 / sqrt(0.526) = 1.43,
    # without its phi1 part 1.035 / sqrt(0.474) = 1.50, with either power
    # doubled or halved 1.46 or 0.73, with an amplitude doubled or halved
    # 2.07 or 0.52: each outside the limits. A flat S = 2 NA^2 NT up to
    # 1/(2 NT) would give sigma_method = 1363.7 uV instead, ratio 0.83.
    difference, _ = readouts
    sigma_transient = np.std(difference, ddof=1)
    sigma_method = math.sqrt(method_powers["phi1"] + method_powers["phi2"])
    ratio = sigma_transient / sigma_method
    assert RATIO_LIMITS[0] < ratio < RATIO_LIMITS[1], \
        f"transient {sigma_transient * 1e6:.1f} uV over method {sigma_method * 1e6:.1f} uV"
