# ===========================================================================
# test_netlist.py
# Schematic netlists of every cell
# ===========================================================================
import re

import pytest

from jiago import netlist, sizing
from jiago.sizing import SizingError

PORTS = {
    "input_pair":    "inp inn d1 d2 bn vss",
    "fc_ota":        "inp inn outp outn cmc vbcm ibias vcmi en assist assistb vdd vss",
    "sc_cmfb":       "outp outn cmc vocm vbcm phi1 phi1b phi2 phi2b preset presetb vdd vss",
    "cds_sw":        "vres vsig xinp xinn outp outn vcmi vocm phi1 phi1e phi2 en xpreset preset "
                     "phi1b phi2b presetb assist assistb vdd vss",
    "cds_amp":       "vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en vdd vss",
    "cds_amp_probe": "vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en xinp xinn ginp ginn "
                     "xcmc gcmc xpreset preset vdd vss",
}
KIT_PREFIX = "sky130_fd_pr__"


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


@pytest.fixture(scope="module")
def decks(default_sizing_path, tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    written = netlist.write_all(default_sizing_path, out)
    assert written == [out / f"{cell}.spice" for cell in netlist.CELLS]
    return {path.stem: path.read_text().splitlines() for path in written}


@pytest.fixture(scope="module")
def table(default_sizing_path):
    return sizing.load(default_sizing_path)


def cards(lines):
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def card(lines, name):
    found = [words for words in cards(lines) if words[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


# ---------------------------------------------------------------------------
# Every cell
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell", list(PORTS))
def test_subckt_ports(decks, cell):
    assert card(decks[cell], ".subckt") == [".subckt", cell] + PORTS[cell].split()
    assert card(decks[cell], ".ends") == [".ends", cell]


@pytest.mark.parametrize("cell", list(PORTS))
def test_title_line_names_the_file(decks, cell):
    assert decks[cell][0] == f"* {cell}.spice"


@pytest.mark.parametrize("cell", list(PORTS))
def test_no_ideal_element(decks, cell):
    """Every card inside a cell is a kit device or another cell."""
    inside = [words for words in cards(decks[cell]) if not words[0].startswith(".")]
    assert inside
    for words in inside:
        assert words[0][0].upper() == "X", f"{cell}: {' '.join(words)} is not a subcircuit"
        model = next(word for word in reversed(words) if "=" not in word)
        assert model.startswith(KIT_PREFIX) or model in netlist.CELLS, \
            f"{cell}: {' '.join(words)}"


def test_kit_devices_take_their_sizes(decks, table):
    devices = sizing.cell_devices(table, "fc_ota")
    for instance, name in (("XM3", "m3"), ("XMD", "md"), ("XMBT", "mbt"), ("XMR", "mr"),
                           ("XMCT", "mct"), ("XM9", "m9")):
        words = card(decks["fc_ota"], instance)
        part = devices[name]
        values = parameters(words)
        assert words[5] == KIT_PREFIX + part.model
        assert float(values["W"]) == part.width
        assert float(values["L"]) == part.length
        assert int(values["m"]) == part.fingers


def test_capacitor_units(decks, table):
    units = sizing.capacitors(table)
    words = card(decks["sc_cmfb"], "XCCM")
    assert words[1:3] == ["cmc", "vss"]
    values = parameters(words)
    assert float(values["W"]) == units["ccm"].width
    assert int(values["m"]) == units["ccm"].count
    farads = units["cs"].farads
    assert farads == pytest.approx(table["capacitors"]["cs_ff"] * 1e-15, rel=0.02)


# ---------------------------------------------------------------------------
# Connections that the loops depend on
# ---------------------------------------------------------------------------
def test_feedback_capacitors_close_a_negative_loop(decks):
    """inp raises outp (through M1, M5 and foldn), so Cf returns outn to the
    inp side and outp to the inn side."""
    ota = decks["fc_ota"]
    assert card(ota, "Xpair")[1:6] == ["inp", "inn", "foldn", "foldp", "bt"]
    assert card(ota, "XM5")[1:4] == ["outn", "bpc", "foldn"]
    switch = decks["cds_sw"]
    assert card(switch, "XCFN")[1:3] == ["xinp", "outn"]
    assert card(switch, "XCFP")[1:3] == ["xinn", "outp"]


def test_common_mode_pair_sense(decks):
    """A rise of cmc steers current from MCb, whose drain holds the bp
    diode, so bp rises and the sources give less: negative feedback."""
    ota = decks["fc_ota"]
    assert card(ota, "XMCA")[1:3] == ["bpx", "cmc"]
    assert card(ota, "XMCB")[1:3] == ["bp", "vbcm"]
    assert card(ota, "XMD")[1:3] == ["bp", "bp"]


def test_assists_switch_at_their_gates(decks):
    """No switch sits in the current of an assist device, so its current
    density is exactly that of the diode it stands beside."""
    ota = decks["fc_ota"]
    assert card(ota, "XMDA")[1:4] == ["bp", "dag", "vdd"]
    assert card(ota, "XMWA")[1:4] == ["bp", "wag", "vss"]
    assert card(ota, "XMVA")[1:4] == ["vbcm", "vag", "vss"]
    assert card(ota, "XMPVA")[1:4] == ["vbcm", "ppg", "vdd"]


def test_assists_stop_at_the_latched_phi1(decks):
    switch = decks["cds_sw"]
    inputs = {card(switch, "XLWNA")[2], card(switch, "XLWNB")[2]}
    assert inputs == {"presetb", "seen"}
    assert card(switch, "XLWNA")[1] == "assist"


def test_tail_has_its_own_diode(decks):
    ota = decks["fc_ota"]
    assert card(ota, "XMBT")[1:3] == ["rt", "bt"]
    assert card(ota, "XMR")[1:4] == ["bt", "vcmi", "rt"]


def test_probe_cuts_only_the_loops(decks):
    amp = {words[0]: words for words in cards(decks["cds_amp"]) if words[0].startswith("X")}
    probe = {words[0]: words for words in cards(decks["cds_amp_probe"])
             if words[0].startswith("X")}
    assert set(amp) == set(probe) == {"Xota", "Xcmfb", "Xsw"}
    cuts = {("xinp", "ginp"), ("xinn", "ginn"), ("cmc", "gcmc"), ("cmc", "xcmc"),
            ("preset", "xpreset")}
    for name in amp:
        assert len(amp[name]) == len(probe[name])
        for joined, cut in zip(amp[name], probe[name]):
            assert joined == cut or (joined, cut) in cuts, f"{name}: {joined} became {cut}"


# ---------------------------------------------------------------------------
# Bad sizing
# ---------------------------------------------------------------------------
def test_garbled_sizing_writes_nothing(cases, tmp_path):
    out = tmp_path / "netlist"
    with pytest.raises(SizingError):
        netlist.write_all(cases / "sizing_garbled.toml", out)
    assert not out.exists()


def test_missing_device_is_named(default_sizing_path, tmp_path):
    text = default_sizing_path.read_text()
    broken = re.sub(r"\[fc_ota\.mbt\]\n(?:[^\[\n].*\n)+", "", text)
    assert broken != text
    path = tmp_path / "sizing.toml"
    path.write_text(broken)
    out = tmp_path / "netlist"
    with pytest.raises(SizingError, match="mbt"):
        netlist.write_all(path, out)
    assert not out.exists()


def test_missing_capacitor_is_named(default_sizing_path, tmp_path):
    text = default_sizing_path.read_text()
    broken = re.sub(r"\[mim\.ccm\]\n(?:[^\[\n].*\n)+", "", text)
    assert broken != text
    path = tmp_path / "sizing.toml"
    path.write_text(broken)
    with pytest.raises(SizingError, match="ccm"):
        netlist.write_all(path, tmp_path / "netlist")


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_arrays_carry_their_mismatch(decks, cell):
    # The kit scales mismatch by 1/sqrt(W L mult), so mult must equal m
    for line in decks[cell]:
        if not line.startswith(("X", "x")) or " m=" not in line:
            continue
        copies = re.search(r" m=(\d+)", line).group(1)
        assert re.search(rf" mult={copies} ", line), line
