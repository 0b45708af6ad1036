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
    "fc_ota":        "inp inn outp outn cmc vbias ibias vcmi en vdd vss",
    "sc_cmfb":       "outp outn cmc vocm vbias phi1d phi1b phi2d phi2b preset presetb plate "
                     "plateb vdd vss",
    "cds_sw":        "vres vsig xinp xinn outp outn vcmi vocm phi1 phi1e phi2 en xpreset preset "
                     "phi1d phi1b phi2d phi2b presetb plate plateb vdd vss",
    "cds_amp":       "vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en vdd vss",
    "cds_amp_probe": "vres vsig outp outn vocm vcmi ibias phi1 phi1e phi2 en xinp xinn ginp ginn "
                     "xcmc gcmc youtp youtn xpreset preset vdd vss",
}
KIT_PREFIX = "sky130_fd_pr__"

# Kit devices of each cell by instance, and the sized device each takes
DIRECT = {
    "input_pair": {"XM1": "m1", "XM2": "m2", "XMT": "mt"},
    "fc_ota": {
        "XM3": "m3", "XM4": "m4", "XM5": "m5", "XM6": "m6", "XM7": "m7", "XM8": "m8",
        "XM9": "m9", "XM10": "m10", "XMB0": "mb0", "XMBN1": "mbn1", "XMPB0": "mpb0",
        "XMBN2": "mbn2", "XMBPC": "mbpc", "XMPB1": "mpb1", "XMBNC": "mbnc", "XMPB3": "mpb3",
        "XMR": "mr", "XMBT": "mbt", "XMBVB": "mbvb", "XMVB": "mvb", "XMINVN": "minv_n",
        "XMINVP": "minv_p", "XMPDIB": "mpd_ibias", "XMPDBNC": "mpd_bnc", "XMPDBT": "mpd_bt",
        "XMPDBPR": "mpd_bpr", "XMPDBPC": "mpd_bpc", "XMPDCMC": "mpd_cmc",
        "XMPDVB": "mpd_vbias",
    },
}
# Switches, inverters and NOR gates of each cell, and the device pair they take
GATED = {
    "sc_cmfb": {
        **dict.fromkeys(("SPP", "SPN", "SVP", "SVN"), "plate"),
        **dict.fromkeys((f"SR{side}{step}" for side in "PN" for step in "1234"), "cr"),
        **dict.fromkeys(("SKP", "SKN"), "preset"),
        **dict.fromkeys(("SKDP", "SKDN"), "dummy"),
    },
    "cds_sw": {
        **dict.fromkeys(("SIP1", "SIP2", "SIN1", "SIN2", "SXP", "SXN"), "switch"),
        "SOS": "short",
        **dict.fromkeys(("IRST", "IRSTB", "IPHI1C", "IPHI1D", "IPHI2C", "IPHI2D"), "inv"),
        **dict.fromkeys(("IPHI1A", "IPHI1B", "IPHI2A", "IPHI2B", "IEN", "IPRE", "IPLA",
                         "IPLB"), "logic"),
    },
}
NOR_GATES = {"cds_sw": {"LR": "logic", "LA": "logic", "LB": "logic"}}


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


def model_of(words):
    return next(word for word in reversed(words) if "=" not in word)


def transistors(lines):
    return [words for words in cards(lines)
            if words[0].startswith("X") and re.match(KIT_PREFIX + "[np]fet", model_of(words))]


def nets(lines, instance, cell):
    """Nets on the ports of one instance of a cell, by port name."""
    words = card(lines, instance)
    assert words[-1] == cell
    ports = PORTS[cell].split()
    assert len(words) == len(ports) + 2
    return dict(zip(ports, words[1:-1]))


def switch(lines, name):
    """Ends, on-gate and off-gate of one transmission gate."""
    low, high = card(lines, f"X{name}N"), card(lines, f"X{name}P")
    assert "nfet" in model_of(low) and "pfet" in model_of(high)
    assert (low[1], low[3], low[4]) == (high[1], high[3], "vss")
    assert high[4] == "vdd"
    return low[1], low[3], low[2], high[2]


def gate_inputs(lines, net):
    """Inputs of the static NOR, or inverter, that drives net: the NMOS
    pull-downs in parallel must take the same gates as the PMOS series
    chain from vdd."""
    devices = transistors(lines)
    down = {words[2] for words in devices
            if words[1] == net and words[3] == "vss" and "nfet" in model_of(words)}
    up, node = set(), net
    while node != "vdd":
        chain = [words for words in devices if words[1] == node and "pfet" in model_of(words)]
        assert len(chain) == 1, f"{net}: the pull-up at {node} is not one series chain"
        up.add(chain[0][2])
        node = chain[0][3]
    assert down and down == up, f"{net}: pull-down {sorted(down)}, pull-up {sorted(up)}"
    return down


def settle(gates, levels):
    """Levels of a network of NOR gates once it stops moving."""
    levels = dict(levels)
    for _ in range(4 * len(gates)):
        moved = False
        for output, inputs in gates.items():
            value = not any(levels[name] for name in inputs)
            if levels.get(output) != value:
                levels[output] = value
                moved = True
        if not moved:
            return levels
    raise AssertionError(f"the gates {sorted(gates)} never settle")


def inverters_from(lines, net, source):
    """Count of inverters between source and net, each stage driven by the one before."""
    count = 0
    while net != source:
        inputs = gate_inputs(lines, net)
        assert len(inputs) == 1, f"{net} is a gate of {sorted(inputs)}, not an inverter"
        net = inputs.pop()
        count += 1
    return count


def expected_devices(cell):
    """Sized device of every transistor instance that a cell must hold."""
    wanted = dict(DIRECT.get(cell, {}))
    for group, pair in GATED.get(cell, {}).items():
        wanted.update({f"X{group}N": f"{pair}_n", f"X{group}P": f"{pair}_p"})
    for group, pair in NOR_GATES.get(cell, {}).items():
        wanted.update({f"X{group}{side}{leg}": f"{pair}_{side.lower()}"
                       for side in "NP" for leg in "AB"})
    return wanted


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
        model = model_of(words)
        assert model.startswith(KIT_PREFIX) or model in netlist.CELLS, \
            f"{cell}: {' '.join(words)}"


@pytest.mark.parametrize("cell", ["input_pair", "fc_ota", "sc_cmfb", "cds_sw"])
def test_kit_devices_take_their_sizes(decks, table, cell):
    devices = sizing.cell_devices(table, cell)
    wanted = expected_devices(cell)
    found = {words[0]: words for words in transistors(decks[cell])}
    assert set(found) == set(wanted)
    assert set(wanted.values()) == set(devices), f"{cell}: a sized device is never used"
    for instance, name in wanted.items():
        words, part = found[instance], devices[name]
        values = parameters(words)
        assert words[5] == KIT_PREFIX + part.model, instance
        assert float(values["W"]) == part.width, instance
        assert float(values["L"]) == part.length, instance
        assert int(values["m"]) == part.fingers, instance


CAPACITORS = {"sc_cmfb": {"XCCP": "cc", "XCCN": "cc", "XCRP": "cr", "XCRN": "cr"},
              "cds_sw":  {"XCSP": "cs", "XCSN": "cs", "XCFP": "cf", "XCFN": "cf"}}


def test_capacitor_units(decks, table):
    units = sizing.capacitors(table)
    assert set(units) == {"cs", "cf", "cc", "cr"}
    for cell, instances in CAPACITORS.items():
        found = [words[0] for words in cards(decks[cell]) if "cap_mim" in model_of(words)]
        assert sorted(found) == sorted(instances), f"{cell}: {found}"
        for instance, name in instances.items():
            values = parameters(card(decks[cell], instance))
            assert float(values["W"]) == float(values["L"]) == units[name].width
            assert int(values["m"]) == units[name].count
    for name, part in units.items():
        assert part.farads == pytest.approx(table["capacitors"][f"{name}_ff"] * 1e-15, rel=0.02)


def test_no_ccm_without_one_in_the_sizing(decks, table):
    assert table["capacitors"]["ccm_ff"] == 0
    assert "ccm" not in table["mim"]
    assert not [words for words in cards(decks["sc_cmfb"]) if words[0] == "XCCM"]


def test_sizing_with_a_ccm_writes_it(default_sizing_path, tmp_path):
    text = default_sizing_path.read_text()
    assert "[mim.ccm]" not in text and "\n[capacitors]\n" in text
    unit = '[mim.ccm]\nmodel = "cap_mim_m3_1"\nw     = 6.92\nl     = 6.92\ncount = 10\n\n'
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace("\n[capacitors]\n", "\n" + unit + "[capacitors]\n", 1))
    netlist.write_all(path, tmp_path / "netlist")

    lines = (tmp_path / "netlist" / "sc_cmfb.spice").read_text().splitlines()
    words = card(lines, "XCCM")
    assert words[1:3] == ["cmc", "vss"]
    values = parameters(words)
    part = sizing.capacitors(sizing.load(path))["ccm"]
    assert float(values["W"]) == float(values["L"]) == part.width == 6.92
    assert int(values["m"]) == int(values["mult"]) == part.count == 10
    assert part.farads == pytest.approx(1e-12, rel=0.02)


# ---------------------------------------------------------------------------
# Connections that the loops depend on
# ---------------------------------------------------------------------------
def test_feedback_capacitors_close_a_negative_loop(decks):
    """inp raises outp (through M1, M5 and foldn), so Cf returns outn to the
    inp side and outp to the inn side."""
    ota = decks["fc_ota"]
    assert card(ota, "Xpair")[1:6] == ["inp", "inn", "foldn", "foldp", "bt"]
    assert card(ota, "XM5")[1:4] == ["outn", "bpc", "foldn"]
    switch_cell = decks["cds_sw"]
    assert card(switch_cell, "XCFN")[1:3] == ["xinp", "outn"]
    assert card(switch_cell, "XCFP")[1:3] == ["xinn", "outp"]


def test_cmc_drives_the_sources(decks):
    """Cc couples a rise of the output common mode onto cmc, which is the
    gate of the PMOS sources M3 and M4: their current falls, and the
    cascodes carry the fall to the outputs, which come down. The loop is
    negative, and nothing else in the OTA senses cmc."""
    ota, cmfb = decks["fc_ota"], decks["sc_cmfb"]
    for source, fold, cascode, output in (("XM3", "foldn", "XM5", "outn"),
                                          ("XM4", "foldp", "XM6", "outp")):
        words = card(ota, source)
        assert words[1:5] == [fold, "cmc", "vdd", "vdd"]
        assert "pfet" in words[5]
        assert card(ota, cascode)[1:4] == [output, "bpc", fold]
    gates = {words[0] for words in transistors(ota) if words[2] == "cmc"}
    assert gates == {"XM3", "XM4"}

    assert card(cmfb, "XCCP")[1:3] == ["ccp", "cmc"]
    assert card(cmfb, "XCCN")[1:3] == ["ccn", "cmc"]
    assert switch(cmfb, "SPP")[:2] == ("ccp", "outp")
    assert switch(cmfb, "SPN")[:2] == ("ccn", "outn")

    amp = decks["cds_amp"]
    ota_nets, cmfb_nets = nets(amp, "Xota", "fc_ota"), nets(amp, "Xcmfb", "sc_cmfb")
    for port in ("outp", "outn", "cmc", "vbias"):
        assert ota_nets[port] == cmfb_nets[port] == port


def test_vbias_diode_fed_from_ibias(decks, table):
    """vbias is a PMOS diode at the sources' finger and length, fed by
    vbias_feed copies of the reference diode on ibias."""
    ota = decks["fc_ota"]
    diode, feed = card(ota, "XMVB"), card(ota, "XMBVB")
    assert diode[1:5] == ["vbias", "vbias", "vdd", "vdd"]
    assert feed[1:5] == ["vbias", "ibias", "vss", "vss"]
    assert card(ota, "XMB0")[1:5] == ["ibias", "ibias", "vss", "vss"]

    source, reference = parameters(card(ota, "XM3")), parameters(card(ota, "XMB0"))
    assert diode[5] == card(ota, "XM3")[5]
    assert (parameters(diode)["W"], parameters(diode)["L"]) == (source["W"], source["L"])
    assert feed[5] == card(ota, "XMB0")[5]
    assert (parameters(feed)["W"], parameters(feed)["L"]) == (reference["W"], reference["L"])
    copies = int(parameters(feed)["m"]) / int(reference["m"])
    assert copies == table["choices"]["vbias_feed"]


def test_switched_capacitors_carry_vocm_less_vbias(decks):
    """Cr holds vocm on its output-side plate and vbias on its cmc-side
    plate in phi1, and sits beside Cc, from the output to cmc, in phi2."""
    cmfb = decks["sc_cmfb"]
    for side, output in (("P", "outp"), ("N", "outn")):
        top, bottom = f"crt{side.lower()}", f"crb{side.lower()}"
        assert card(cmfb, f"XCR{side}")[1:3] == [top, bottom]
        assert switch(cmfb, f"SR{side}1")[:3] == (top, "vocm", "phi1d")
        assert switch(cmfb, f"SR{side}2")[:3] == (bottom, "vbias", "phi1d")
        assert switch(cmfb, f"SR{side}3")[:3] == (top, output, "phi2d")
        assert switch(cmfb, f"SR{side}4")[:3] == (bottom, "cmc", "phi2d")


def test_preset_ties_cmc_to_the_outputs(decks, table):
    """The preset switches join cmc to each output; each has a half-size
    dummy with both ends on cmc, driven in antiphase."""
    cmfb = decks["sc_cmfb"]
    assert switch(cmfb, "SKP") == ("cmc", "outp", "preset", "presetb")
    assert switch(cmfb, "SKN") == ("cmc", "outn", "preset", "presetb")
    assert switch(cmfb, "SKDP") == ("cmc", "cmc", "presetb", "preset")
    assert switch(cmfb, "SKDN") == ("cmc", "cmc", "presetb", "preset")

    devices = sizing.cell_devices(table, "sc_cmfb")
    for side in "np":
        main, dummy = devices[f"preset_{side}"], devices[f"dummy_{side}"]
        assert dummy.total_width == pytest.approx(main.total_width / 2)
        assert (dummy.model, dummy.length) == (main.model, main.length)


def test_cc_plates_follow_the_preset(decks):
    """Cc's output-side plates sit at vocm while the preset holds and on
    the outputs once it opens, switched two gates after it."""
    cmfb, sw = decks["sc_cmfb"], decks["cds_sw"]
    for plate, output in (("ccp", "outp"), ("ccn", "outn")):
        side = plate[-1].upper()
        assert switch(cmfb, f"SP{side}") == (plate, output, "plateb", "plate")
        assert switch(cmfb, f"SV{side}") == (plate, "vocm", "plate", "plateb")
    assert gate_inputs(sw, "presetb") == {"preset"}
    assert gate_inputs(sw, "plate") == {"presetb"}
    assert gate_inputs(sw, "plateb") == {"plate"}


def test_reset_follows_phi1e_or_the_preset(decks):
    """The OTA-side reset switches take rst and rstb, the buffered NOR of
    phi1e and the preset, so they close for either."""
    sw = decks["cds_sw"]
    assert switch(sw, "SXP") == ("xinp", "vcmi", "rst", "rstb")
    assert switch(sw, "SXN") == ("xinn", "vcmi", "rst", "rstb")
    gates = {net: gate_inputs(sw, net) for net in ("rstn", "rst", "rstb")}
    assert gates == {"rstn": {"phi1e", "preset"}, "rst": {"rstn"}, "rstb": {"rst"}}
    for phi1e in (False, True):
        for preset in (False, True):
            levels = settle(gates, {"phi1e": phi1e, "preset": preset})
            assert levels["rst"] == (phi1e or preset)
            assert levels["rstb"] == (not levels["rst"])


def test_preset_latch_is_cleared_by_phi1(decks):
    """The latch is set while en is low and cleared as soon as phi1 rises,
    not when it falls; it stays clear through later phases."""
    sw = decks["cds_sw"]
    gates = {net: gate_inputs(sw, net) for net in ("enl", "held", "xpreset")}
    assert gates == {"enl": {"en"}, "held": {"enl", "xpreset"}, "xpreset": {"phi1", "held"}}

    levels = settle(gates, {"en": False, "phi1": False, "held": False, "xpreset": False})
    assert levels["xpreset"]
    for en, phi1, preset in ((True, False, True), (True, True, False), (True, False, False),
                             (True, True, False), (True, False, False), (False, False, True)):
        levels = settle(gates, dict(levels, en=en, phi1=phi1))
        assert levels["xpreset"] == preset, f"en {en}, phi1 {phi1}"

    switch_nets = nets(decks["cds_amp"], "Xsw", "cds_sw")
    assert switch_nets["xpreset"] == switch_nets["preset"] == "preset"


def test_phase_switches_take_the_delayed_phases(decks):
    """Every phase switch takes phiNd and phiNb, four and three inverters
    behind its phase, while the preset switches take preset and presetb
    directly from the latch."""
    sw, cmfb, amp = decks["cds_sw"], decks["sc_cmfb"], decks["cds_amp"]
    phased = {"cds_sw": {"SIP1": "phi1", "SIP2": "phi2", "SIN1": "phi1", "SIN2": "phi2",
                         "SOS": "phi1"},
              "sc_cmfb": {f"SR{side}{step}": "phi1" if step in "12" else "phi2"
                          for side in "PN" for step in "1234"}}
    for cell, switches in phased.items():
        for name, phase in switches.items():
            assert switch(decks[cell], name)[2:] == (f"{phase}d", f"{phase}b"), name
    for phase in ("phi1", "phi2"):
        assert inverters_from(sw, f"{phase}d", phase) == 4
        assert inverters_from(sw, f"{phase}b", phase) == 3

    for name in ("SKP", "SKN"):
        assert switch(cmfb, name)[2:] == ("preset", "presetb")
    assert inverters_from(sw, "presetb", "preset") == 1
    cmfb_nets, sw_nets = nets(amp, "Xcmfb", "sc_cmfb"), nets(amp, "Xsw", "cds_sw")
    for port in ("phi1d", "phi1b", "phi2d", "phi2b", "preset", "presetb", "plate", "plateb"):
        assert cmfb_nets[port] == sw_nets[port] == port


def test_tail_has_its_own_diode(decks):
    ota = decks["fc_ota"]
    assert card(ota, "XMBT")[1:3] == ["rt", "bt"]
    assert card(ota, "XMR")[1:4] == ["bt", "vcmi", "rt"]


def test_probe_cuts_only_the_loops(decks):
    """The probe is cds_amp cut at the OTA gates, at cmc, at the OTA
    outputs and at the latch output, and nowhere else."""
    amp = {words[0]: words for words in cards(decks["cds_amp"]) if words[0].startswith("X")}
    probe = {words[0]: words for words in cards(decks["cds_amp_probe"])
             if words[0].startswith("X")}
    assert set(amp) == set(probe) == {"Xota", "Xcmfb", "Xsw"}
    cells = {"Xota": "fc_ota", "Xcmfb": "sc_cmfb", "Xsw": "cds_sw"}
    cuts = {("Xota", "inp"): ("xinp", "ginp"), ("Xota", "inn"): ("xinn", "ginn"),
            ("Xota", "outp"): ("outp", "youtp"), ("Xota", "outn"): ("outn", "youtn"),
            ("Xota", "cmc"): ("cmc", "gcmc"), ("Xcmfb", "cmc"): ("cmc", "xcmc"),
            ("Xsw", "xpreset"): ("preset", "xpreset")}
    changed = {}
    for name, cell in cells.items():
        joined = nets(decks["cds_amp"], name, cell)
        cut = nets(decks["cds_amp_probe"], name, cell)
        changed.update({(name, port): (joined[port], cut[port])
                        for port in joined if joined[port] != cut[port]})
    assert changed == cuts

    extra = PORTS["cds_amp_probe"].split()
    for port in PORTS["cds_amp"].split():
        extra.remove(port)
    assert extra == ["xinp", "xinn", "ginp", "ginn", "xcmc", "gcmc", "youtp", "youtn",
                     "xpreset", "preset"]


# ---------------------------------------------------------------------------
# Bad sizing
# ---------------------------------------------------------------------------
def test_garbled_sizing_writes_nothing(cases, tmp_path):
    out = tmp_path / "netlist"
    with pytest.raises(SizingError):
        netlist.write_all(cases / "sizing_garbled.toml", out)
    assert not out.exists()


@pytest.mark.parametrize("name", ["mbt", "mvb"])
def test_missing_device_is_named(default_sizing_path, tmp_path, name):
    text = default_sizing_path.read_text()
    broken = re.sub(rf"\[fc_ota\.{name}\]\n(?:[^\[\n].*\n)+", "", text)
    assert broken != text
    path = tmp_path / "sizing.toml"
    path.write_text(broken)
    out = tmp_path / "netlist"
    with pytest.raises(SizingError, match=rf"\b{name}\b"):
        netlist.write_all(path, out)
    assert not out.exists()


def test_missing_capacitor_is_named(default_sizing_path, tmp_path):
    text = default_sizing_path.read_text()
    broken = re.sub(r"\[mim\.cc\]\n(?:[^\[\n].*\n)+", "", text)
    assert broken != text
    path = tmp_path / "sizing.toml"
    path.write_text(broken)
    with pytest.raises(SizingError, match=r"\bcc\b"):
        netlist.write_all(path, tmp_path / "netlist")


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_arrays_carry_their_mismatch(decks, cell):
    # The kit scales mismatch by 1/sqrt(W L mult), so mult must equal m
    for line in decks[cell]:
        if not line.startswith(("X", "x")) or " m=" not in line:
            continue
        copies = re.search(r" m=(\d+)", line).group(1)
        assert re.search(rf" mult={copies} ", line), line
