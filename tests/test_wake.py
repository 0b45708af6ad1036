# ===========================================================================
# test_wake.py
# Wake of cds_amp against its prediction and the preset
# ===========================================================================
import dataclasses
import tomllib

import numpy as np
import pytest

from jiago import bench, measure, sizing
from jiago.spice import models, run

CORNER       = "tt"
EN_RISE_NS   = 1000.0
SLOTS        = 2
BAND_V       = 1e-3
HELD_FROM_NS = 50.0
INPUT_BAND_V = 20e-3
TAIL_BAND    = 0.10
WATCHED      = {"cmc":     "v(xdut.cmc)",
                "vbias":   "v(xdut.vbias)",
                "tail":    "v(xdut.xota.xpair.tail)",
                "inputs":  "(v(xdut.xinp)+v(xdut.xinn))/2",
                "outputs": "(v(outp)+v(outn))/2"}


def tail_current(sizing_path):
    """The tail device's drain current, by its path in the schematic."""
    name, path, cell = next(probed for probed in bench.PROBED if probed[0] == "mt")
    part = sizing.device(sizing.load(sizing_path), cell, name, str(sizing_path))
    return f"@m.{path}.msky130_fd_pr__{part.model}[id]"


def wake_deck(slot, corner, design_spec, netlist_dir, current):
    """cds_amp from en low through two readout slots of the benches' own
    sequence, so that the first phi1 clears the preset."""
    sequence = bench.environment().get_template("slot.j2").module
    vectors = " ".join(["v(vcmi)", *WATCHED.values(), current])
    text = "\n".join([
        "* wake of cds_amp through two readout slots",
        str(sequence.supplies(slot)),
        f"vres vres 0 {bench.SIGNAL_LEVEL}",
        f"vsig vsig 0 {bench.SIGNAL_LEVEL}",
        str(sequence.slot(slot, SLOTS)),
        str(sequence.dut(slot)),
        ".control",
        f"save all {current}",
        f"tran 0.1n {slot.stop(SLOTS):g}n",
        f"wrdata wake.txt {vectors}",
        "quit",
        ".endc",
        ".end"])
    header = models.corner_header(corner.process, corner.res, corner.cap)
    return bench.standalone_deck("wake", corner, design_spec, netlist_dir, header,
                                 "wake of the preset and the bias nodes", text=text)


def settled_ns(times, values, end_ns):
    """Time after the rise of en at which a node last leaves a 1 mV band
    around its value at end_ns."""
    span = (times >= EN_RISE_NS) & (times <= end_ns)
    final = np.interp(end_ns, times, values)
    outside = np.nonzero(np.abs(values[span] - final) > BAND_V)[0]
    assert len(outside), "node never moved"
    return times[span][outside[-1]] - EN_RISE_NS


# ---------------------------------------------------------------------------
# One run at tt
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def slot(design_spec):
    return dataclasses.replace(bench.slot_for(design_spec), en_rise=EN_RISE_NS)


@pytest.fixture(scope="module")
def wake(design_spec, netlist_dir, default_sizing_path, slot, tmp_path_factory, pdk_root):
    """Times in ns and the vectors of wake.txt by name."""
    corner = design_spec.corner(CORNER)
    folder = tmp_path_factory.mktemp("wake")
    run.run(wake_deck(slot, corner, design_spec, netlist_dir, tail_current(default_sizing_path)),
            folder)
    times, vectors = measure.read_wrdata(folder / "wake.txt", len(WATCHED) + 2)
    return times * 1e9, dict(zip(["vcmi", *WATCHED, "tail_current"], vectors))


@pytest.mark.xfail(strict=True, reason=(
    "tt: predicted 45.41 ns, simulated 68.25 ns (cmc, outputs 67.65 ns), ratio 0.665; the "
    "outputs and cmc fall from vdd past the preset level to about 0.30 V at 50 ns after en "
    "and recover by 70 ns, which the predicted slew and settling leave out"))
def test_wake_against_transient(repository, slot, wake):
    with (repository / "designs" / "cds_amp" / "predictions.toml").open("rb") as handle:
        predicted = tomllib.load(handle)["nominal"][CORNER]["wake_ns"]
    times, vectors = wake
    first_phi1 = slot.phases(SLOTS)[0].phi1_rise
    simulated = max(settled_ns(times, vectors[name], first_phi1) for name in WATCHED)
    assert 0.67 <= predicted / simulated <= 1.5, (predicted, simulated)


def test_inputs_held_at_vcmi_through_the_wake(slot, wake):
    times, vectors = wake
    held = (times >= EN_RISE_NS + HELD_FROM_NS) & (times <= slot.phases(SLOTS)[0].phi1_rise)
    error = np.abs(vectors["inputs"][held] - vectors["vcmi"][held])
    assert error.max() <= INPUT_BAND_V, error.max()


def test_tail_current_through_the_wake(slot, wake):
    # The reference is the mean over the last fifth of the last slot's phi2
    times, vectors = wake
    last = slot.phases(SLOTS)[-1]
    settled = measure.settled_value(
        times, vectors["tail_current"],
        last.phi2_fall - measure.SETTLED_FRACTION * (last.phi2_fall - last.phi2_rise),
        last.phi2_fall)
    held = (times >= EN_RISE_NS + HELD_FROM_NS) & (times <= slot.phases(SLOTS)[0].phi1_rise)
    deviation = np.abs(vectors["tail_current"][held] / settled - 1)
    assert deviation.max() <= TAIL_BAND, deviation.max()


# ---------------------------------------------------------------------------
# Deck and measure
# ---------------------------------------------------------------------------
def test_deck_follows_the_slot(slot, design_spec, netlist_dir, default_sizing_path):
    corner = design_spec.corner(CORNER)
    deck = wake_deck(slot, corner, design_spec, netlist_dir, tail_current(default_sizing_path))
    first = slot.phases(SLOTS)[0]
    assert first.phi1_rise - EN_RISE_NS == 200
    assert f"ven en 0 pwl(0 0 {EN_RISE_NS:g}n 0 " in deck
    assert f"{first.phi1_rise:g}n 0 {first.phi1_rise + slot.edge:g}n {{vdd}}" in deck
    assert "@m.xdut.xota.xpair.xmt.msky130_fd_pr__nfet_01v8[id]" in deck


def test_settled_ns_reads_the_last_exit():
    times = np.arange(0, 2000.0, 1.0)
    values = np.where(times < 1050, 0.0, 1.0)
    values[1200] = 0.5
    assert settled_ns(times, values, times[-1]) == pytest.approx(200.0)
    assert settled_ns(times, values, 1100) == pytest.approx(49.0)
