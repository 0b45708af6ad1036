# ===========================================================================
# test_benches.py
# Signoff bench decks and their DC rules
# ===========================================================================
import math
import re
import subprocess

import pytest

from jiago import bench, netlist, post
from jiago.measure import MeasureError
from jiago.spice import run

TRANSIENT = ("op", "step", "bigstep", "wake", "swing")
STATIC    = ("ac", "loop", "cmloop", "mc", "noise")


@pytest.fixture(scope="module")
def decks(design_spec):
    return {name: bench.render_signoff_bench(name, design_spec) for name in bench.SIGNOFF_BENCHES}


def ports(repository, cell, default_sizing_path):
    from jiago import sizing
    text = netlist.render(cell, sizing.load(default_sizing_path), str(default_sizing_path))
    return re.search(rf"(?m)^\.subckt {cell} (.*)$", text)[1].split()


def instance(deck, cell):
    found = re.findall(rf"(?m)^xdut (.*) {cell}$", deck)
    assert len(found) == 1, f"one xdut of {cell}"
    return found[0].split()


# ---------------------------------------------------------------------------
# Form of the decks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", bench.SIGNOFF_BENCHES)
def test_title_supply_and_no_models(decks, name):
    deck = decks[name]
    assert deck.startswith(f"* {name} bench of cds_amp")
    assert re.search(r"(?m)^vdd vdd 0 \{vdd\}$", deck)
    assert not re.search(r"(?im)^\.(lib|include)\b", deck)
    assert not re.search(r"(?im)^\.temp\b|temp=", deck)
    assert deck.rstrip().endswith(".end")


@pytest.mark.parametrize("name", TRANSIENT)
def test_transient_benches_start_gated(decks, name, repository, default_sizing_path):
    deck = decks[name]
    assert instance(deck, "cds_amp") == ports(repository, "cds_amp", default_sizing_path)
    assert re.search(r"(?m)^ven en 0 pwl\(0 0 10000n 0 ", deck)
    assert re.search(r"(?m)^iref vdd ibias pulse\(0 10u 10000n ", deck)


@pytest.mark.parametrize("name", STATIC)
def test_static_benches_set_the_preset(decks, name, repository, default_sizing_path):
    deck = decks[name]
    assert instance(deck, "cds_amp_probe") == ports(repository, "cds_amp_probe",
                                                    default_sizing_path)
    first = "preset=1 phi1=1" if name == "cmloop" else "preset=0 phi1=0"
    assert re.search(rf"(?m)^\.param {first}$", deck)
    assert re.search(r"(?m)^vpreset preset 0 \{vdd\*preset\}$", deck)
    assert "rcmlaw xcmc cmlaw" in deck
    assert re.search(r"(?m)^echo \"preset(_preset|_phi[12])? = ", deck)


@pytest.mark.parametrize("name", STATIC)
def test_static_benches_close_the_cuts(decks, name):
    deck = decks[name]
    outputs = ("vinjp outp youtp", "vinjn outn youtn") if name == "cmloop" else (
        "voutcutp outp youtp 0", "voutcutn outn youtn 0")
    assert all(re.search(rf"(?m)^{cut}\b", deck) for cut in outputs)
    common_mode = "vinjc gcmc xcmc" if name == "cmloop" else "vcmcut xcmc gcmc 0"
    assert re.search(rf"(?m)^{common_mode}\b", deck)
    assert re.search(r"(?m)^bcmlaw cmlaw 0 v = .*v\(xdut\.vbias\)", deck)
    assert "vbcm" not in deck


def test_state_levels(decks):
    # preset, phi1 and phi2 as the cmloop bench sets them
    deck = decks["cmloop"]
    found = re.findall(r"(?m)^alterparam preset = (\d)\nalterparam phi1 = (\d)\nreset$", deck)
    assert found == [("1", "1"), ("0", "1"), ("0", "0")]


def test_slot_timing(design_spec):
    slot = bench.slot_for(design_spec)
    first, second = slot.phases(2)
    assert first.phi1_rise - slot.en_rise == slot.wake_wait
    assert first.phi1_fall - first.phi1e_fall == pytest.approx(2.0)
    assert first.phi2_rise - (first.phi1_fall + slot.edge) == pytest.approx(2.0)
    assert first.phi2_fall - first.phi2_rise == pytest.approx(250.0)
    assert second.phi1_rise - (first.phi2_fall + slot.edge) == pytest.approx(2.0)
    short = slot.phases(1, slot.slot_phase)[0]
    assert short.phi2_fall - short.phi2_rise == pytest.approx(50.0)


def test_cmloop_runs_every_state_and_cut(decks):
    deck = decks["cmloop"]
    for state in ("preset", "phi1", "phi2"):
        assert f'echo "preset_{state} = ' in deck
        for cut in ("cmc", "out"):
            for kind in ("voltage", "current"):
                assert f"wrdata cmloop_{state}_{cut}_{kind}.txt" in deck
    assert 'echo "out_cm_v_preset = ' in deck
    assert "out_cm_err_mv_preset" not in deck


def test_wake_writes_the_preset_nets(decks):
    written = re.search(r"(?m)^wrdata wake\.txt (.*)$", decks["wake"])[1].split()
    assert written[3:9] == ["v(vcmi)", "(v(xdut.xinp)+v(xdut.xinn))/2", "v(xdut.cmc)",
                            "v(xdut.vbias)", "v(xdut.xota.xpair.tail)", "v(xdut.preset)"]
    assert "vbcm" not in decks["wake"]


# Extraction renumbers the devices, so no signoff deck may read their parameters.
@pytest.mark.parametrize("name", bench.SIGNOFF_BENCHES)
def test_no_device_parameters(decks, name):
    assert not re.search(r"@m\.", decks[name])


# ---------------------------------------------------------------------------
# The cmloop bench on an ideal common-mode loop
# ---------------------------------------------------------------------------
POLE1_HZ = 1e3
GAIN     = 1000


def hand_margin(pole2_hz):
    """Crossover in Hz and margin in degrees of A0/((1 + jf/f1)(1 + jf/f2)):
    |T| = 1 where (1 + x/f1^2)(1 + x/f2^2) = A0^2 with x = f^2."""
    a = 1 / (POLE1_HZ * pole2_hz) ** 2
    b = 1 / POLE1_HZ ** 2 + 1 / pole2_hz ** 2
    c = 1 - GAIN ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / POLE1_HZ) + math.atan(crossover / pole2_hz))
    return crossover, margin


@pytest.fixture(scope="module")
def ideal_cmloop(cases, decks, design_spec, tmp_path_factory):
    """The cmloop bench run on ideal_probe.spice: A0 = 1000, f1 = 1 kHz and
    the output pole at 1 MHz, 2 MHz and 4 MHz in the preset, phi1 and phi2
    states, the same loop at both cuts."""
    assert design_spec.load_per_side_pf == 1
    title, rest = decks["cmloop"].split("\n", 1)
    text = f"{title}\n{(cases / 'benches' / 'ideal_probe.spice').read_text()}{rest}"
    folder = tmp_path_factory.mktemp("ideal_cmloop")
    run.run(text, folder)
    return post.cmloop_figures(post.Run(folder, f"{run.BENCH}.out"))


@pytest.mark.parametrize("state, pole2_hz", [("preset", 1e6), ("phi1", 2e6), ("phi2", 4e6)])
@pytest.mark.parametrize("cut", ["cmc", "out"])
def test_ideal_cmloop_margins(ideal_cmloop, state, pole2_hz, cut):
    crossover, margin = hand_margin(pole2_hz)
    assert ideal_cmloop[f"pm_{state}_{cut}_deg"] == pytest.approx(margin, abs=1)
    assert ideal_cmloop[f"ugf_{state}_{cut}_mhz"] == pytest.approx(crossover / 1e6, rel=0.01)


def test_ideal_cmloop_figures(ideal_cmloop):
    # 51.90 deg in the preset state, 65.59 deg in phi1 and 76.40 deg in phi2
    assert ideal_cmloop["pm_preset_deg"] == pytest.approx(hand_margin(1e6)[1], abs=1)
    assert ideal_cmloop["pm_deg"] == pytest.approx(hand_margin(2e6)[1], abs=1)
    assert ideal_cmloop["ugf_mhz"] == ideal_cmloop["ugf_phi1_mhz"]


# ---------------------------------------------------------------------------
# DC rule: no operating point by the transient fallback
# ---------------------------------------------------------------------------
def test_floating_node_fails(cases, tmp_path):
    deck = cases / "benches" / "floating_node.sp"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    (tmp_path / "run.log").write_text(done.stdout + done.stderr)
    assert "transient op started" in (done.stdout + done.stderr).lower()
    with pytest.raises(MeasureError, match="transient fallback"):
        post.Run(tmp_path)


def test_failed_gmin_stepping_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: singular matrix:  check node g\n"
                                      "Warning: Dynamic gmin stepping failed\n"
                                      "gain_db = 61.3\n")
    with pytest.raises(MeasureError, match="untrusted: Warning: singular matrix"):
        post.Run(tmp_path)
