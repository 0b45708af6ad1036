# ===========================================================================
# test_benches.py
# Signoff bench decks and their DC rules
# ===========================================================================
import re
import subprocess

import pytest

from jiago import bench, netlist, post
from jiago.measure import MeasureError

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
    assert re.search(r"(?m)^vpreset preset 0 0$", deck)
    assert "rcmlaw xcmc cmlaw" in deck
    assert re.search(r"(?m)^echo \"preset(_phi[12])? = ", deck)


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


def test_cmloop_runs_both_phases(decks):
    deck = decks["cmloop"]
    assert deck.index("alterparam phi1 = 1") < deck.index("alterparam phi1 = 0")
    for phase in ("phi1", "phi2"):
        for kind in ("voltage", "current"):
            assert f"wrdata cmloop_{phase}_{kind}.txt" in deck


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
