# ===========================================================================
# test_wake.py
# Predicted wake time against a transient of cds_amp
# ===========================================================================
import tomllib

import numpy as np
import pytest

from jiago import bench, netlist, spec
from jiago.spice import models, run

CORNER = "tt"
EN_RISE_NS = 1000
END_NS = 1400
BAND_V = 1e-3
WATCHED = ("xdut.xota.bp", "xdut.vbcm", "xdut.cmc")


def wake_deck(corner, design_spec, netlist_dir):
    """cds_amp from en low, with every phase held low, so the preset and
    the assists stay on after en rises."""
    vdd = corner.vdd
    vocm = design_spec.input_range.vocm_v(vdd)
    includes = "\n".join(f".include {path}" for path in bench.netlist_paths(netlist_dir))
    return f"""* wake of bp, vbcm and cmc after the rise of en
{models.corner_header(corner.process, corner.res, corner.cap).rstrip()}
.option temp={corner.temp}
{includes}
vdd vdd 0 {vdd}
vss vss 0 0
vocm vocm 0 {vocm}
vcmi vcmi 0 {design_spec.input_range.vcmi_v}
vres vres 0 0.9
vsig vsig 0 0.9
iref vdd ibias pulse(0 {bench.IBIAS} {EN_RISE_NS}n 1n 1n 10u 20u)
ven en 0 pulse(0 {vdd} {EN_RISE_NS}n 1n 1n 10u 20u)
vphi1 phi1 0 0
vphi1e phi1e 0 0
vphi2 phi2 0 0
xdut vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en vdd vss cds_amp
cloadp outp 0 1p
cloadn outn 0 1p
.control
tran 0.1n {END_NS}n
wrdata wake.txt {" ".join(f"v({node})" for node in WATCHED)}
quit
.endc
.end
"""


def settled_ns(times, values):
    """Time after the rise of en at which a node last leaves a 1 mV band
    around its value at the end of the run."""
    after = times >= EN_RISE_NS * 1e-9
    outside = np.nonzero(np.abs(values[after] - values[-1]) > BAND_V)[0]
    assert len(outside), "node never moved"
    return (times[after][outside[-1]] - EN_RISE_NS * 1e-9) * 1e9


@pytest.fixture(scope="module")
def simulated_ns(repository, default_sizing_path, tmp_path_factory):
    design_spec = spec.load(repository / "specs" / "cds_amp.toml")
    corner = next(item for item in design_spec.corners if item.name == CORNER)
    folder = tmp_path_factory.mktemp("wake")
    netlist.write_all(default_sizing_path, folder / "netlist")
    run.run(wake_deck(corner, design_spec, folder / "netlist"), folder)
    data = np.loadtxt(folder / "wake.txt")
    times = data[:, 0]
    return max(settled_ns(times, data[:, 2 * index + 1]) for index in range(len(WATCHED)))


def test_wake_against_transient(repository, simulated_ns):
    with (repository / "designs" / "cds_amp" / "predictions.toml").open("rb") as handle:
        predicted = tomllib.load(handle)["nominal"][CORNER]["wake_ns"]
    assert 0.67 <= predicted / simulated_ns <= 1.5, (predicted, simulated_ns)


def test_settled_ns_reads_the_last_exit():
    times = np.arange(0, 2000e-9, 1e-9)
    values = np.where(times < 1050e-9, 0.0, 1.0)
    values[1200] = 0.5
    assert settled_ns(times, values) == pytest.approx(200.0)
