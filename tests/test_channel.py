# ===========================================================================
# test_channel.py
# Device rows and channel routing of the switch and logic blocks
# ===========================================================================
import itertools
import random

import gdstk
import pytest
from test_primitives import box, shapes

from jiago.layout.channel import (PITCH, column_width, draw_block, netlist_block, order_stacks,
                                  pair_stacks, check_devices)
from jiago.layout.devices import Device, parse_netlist, read_netlist
from jiago.layout.layers import layer, rule
from jiago.layout.primitives import LayoutError

NMOS     = "sky130_fd_pr__nfet_01v8"
PMOS     = "sky130_fd_pr__pfet_01v8"
NMOS_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PMOS_LVT = "sky130_fd_pr__pfet_01v8_lvt"

INVERTER = [
    Device("XIN", NMOS, "y", "a", "vss", "vss", 0.42, 0.15),
    Device("XIP", PMOS, "y", "a", "vdd", "vdd", 0.84, 0.15),
]
GATE = [
    Device("XTN", NMOS_LVT, "a", "on", "b", "vss", 3.625, 0.15, 7),
    Device("XTP", PMOS_LVT, "a", "off", "b", "vdd", 3.905, 0.35, 13),
]
NOR = [
    Device("XNA", NMOS, "y", "a", "vss", "vss", 0.42, 0.15),
    Device("XNB", NMOS, "y", "b", "vss", "vss", 0.42, 0.15),
    Device("XPA", PMOS, "mid", "a", "vdd", "vdd", 0.84, 0.15),
    Device("XPB", PMOS, "y", "b", "mid", "vdd", 0.84, 0.15),
]
SMALL = {
    "inverter": (INVERTER, ["a", "y", "vdd", "vss"]),
    "gate":     (GATE,     ["a", "b", "on", "off", "vdd", "vss"]),
    "nor":      (NOR,      ["a", "b", "y", "vdd", "vss"]),
}


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def gate_area(devices):
    return sum(device.width * device.length * device.fingers for device in devices)


def fingerprint(cell):
    polygons = sorted((polygon.layer, polygon.datatype,
                       tuple(tuple(round(value, 4) for value in point) for point in polygon.points))
                      for polygon in cell.polygons)
    labels = sorted((label.text, label.layer, label.texttype,
                     tuple(round(value, 4) for value in label.origin)) for label in cell.labels)
    return polygons, labels


@pytest.fixture(scope="module", params=sorted(SMALL))
def small(request):
    devices, ports = SMALL[request.param]
    cell, block = draw_block(f"{request.param}_block", devices, ports)
    return devices, ports, cell, block


@pytest.fixture(scope="module", params=["sc_cmfb", "cds_sw"])
def rendered(request, netlist_dir):
    netlist, (cell, block) = netlist_block(netlist_dir / f"{request.param}.spice")
    return netlist, cell, block


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------
def test_netlist_leaves_out_capacitors(netlist_dir):
    netlist = read_netlist(netlist_dir / "cds_sw.spice")
    models = {device.model for device in netlist.devices}
    assert models == {NMOS, PMOS, NMOS_LVT, PMOS_LVT}
    assert [name for name, _, _ in netlist.left_out] == ["XCSP", "XCSN", "XCFP", "XCFN"]
    assert len(netlist.devices) == 54


def test_netlist_reads_fingers_from_m(netlist_dir):
    netlist = read_netlist(netlist_dir / "cds_sw.spice")
    switch = next(device for device in netlist.devices if device.name == "XSIP1P")
    assert (switch.drain, switch.gate, switch.source, switch.body) == ("csp", "phi1b", "vres",
                                                                       "vdd")
    assert switch.fingers > 1
    assert switch.width * switch.fingers > 10


def test_block_ports_add_capacitor_nets(netlist_dir):
    netlist = read_netlist(netlist_dir / "sc_cmfb.spice")
    ports = netlist.block_ports()
    assert ports[:len(netlist.ports)] == netlist.ports
    assert ports[len(netlist.ports):] == ["ccp", "ccn", "crtp", "crbp", "crtn", "crbn"]


def test_schematic_lists_transistors_only(netlist_dir):
    netlist = read_netlist(netlist_dir / "sc_cmfb.spice")
    lines = netlist.schematic("sc_cmfb_devices").splitlines()
    assert lines[0] == ".subckt sc_cmfb_devices " + " ".join(netlist.block_ports())
    assert len(lines) == len(netlist.devices) + 2
    assert not any("cap_mim" in line for line in lines)


def test_continuation_lines_are_joined():
    netlist = parse_netlist(".subckt cell a y vdd vss\n"
                            "XN y a vss vss sky130_fd_pr__nfet_01v8\n"
                            "+ W=0.42 L=0.15 mult=2 m=2\n"
                            ".ends cell\n")
    assert netlist.devices[0].fingers == 2
    assert netlist.devices[0].width == 0.42


# ---------------------------------------------------------------------------
# Small blocks
# ---------------------------------------------------------------------------
def test_every_gate_is_drawn_with_its_size(small):
    devices, _, cell, _ = small
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    assert area(gates) == pytest.approx(gate_area(devices), rel=1e-6)


def test_low_threshold_implant_covers_its_gates_only(small):
    devices, _, cell, _ = small
    gates = gdstk.boolean(shapes(cell, "poly"), shapes(cell, "diff"), "and")
    covered = gdstk.boolean(gates, shapes(cell, "lvtn"), "and")
    low = [device for device in devices if device.low_threshold]
    assert area(covered) == pytest.approx(gate_area(low), rel=1e-6, abs=1e-9)


def test_well_holds_the_pmos_threshold_implant(small):
    _, _, cell, _ = small
    inside = gdstk.boolean(shapes(cell, "lvtn"), shapes(cell, "nwell"), "and")
    grown = gdstk.offset(inside, rule("nwell_over_lvtn"), join="miter")
    assert gdstk.boolean(grown, shapes(cell, "nwell"), "not") == []
    outside = gdstk.boolean(shapes(cell, "lvtn"), shapes(cell, "nwell"), "not")
    grown = gdstk.offset(outside, rule("nwell_over_lvtn"), join="miter")
    assert gdstk.boolean(grown, shapes(cell, "nwell"), "and") == []


def test_every_net_joins_on_one_track(small):
    _, _, cell, block = small
    nets = {}
    for pin in block.pins:
        nets.setdefault(pin.net, []).append(pin)
    vias = [box(polygon) for polygon in shapes(cell, "via2")]
    tracks = [box(polygon) for polygon in shapes(cell, "met3")]
    for net, pins in nets.items():
        holding = [track for track in block.tracks if net in track.nets]
        assert len(holding) == 1, net
        y = holding[0].y
        reach = [track for track in tracks if track[1] < y < track[3]
                 and track[0] < min(pin.x for pin in pins) and track[2] > max(pin.x for pin in pins)]
        assert len(reach) == 1, net
        for pin in pins:
            assert any(via[0] < pin.x < via[2] and via[1] < y < via[3] for via in vias), net


def test_met2_columns_never_share_an_x(small):
    _, _, cell, block = small
    boxes = sorted(box(polygon) for polygon in shapes(cell, "met2"))
    for first, second in zip(boxes, boxes[1:]):
        assert second[0] - first[2] >= rule("met2_space") - 1e-9
    columns = [x for _, x, _, _ in block.verticals]
    assert len(columns) == len(set(columns))


def test_rows_take_alternate_columns(small):
    _, _, _, block = small
    for pin in block.pins:
        assert round(pin.x / PITCH) % 2 == (0 if pin.row == "n" else 1)


def test_every_via1_lands_on_a_column(small):
    _, _, cell, _ = small
    grown = gdstk.offset(shapes(cell, "via1"), rule("met2_over_via1"), join="miter",
                         use_union=False)
    assert gdstk.boolean(grown, shapes(cell, "met2"), "not") == []


def test_ports_are_labelled_in_order(small):
    _, ports, cell, block = small
    labels = {label.text for label in cell.labels}
    assert labels == set(ports)
    for side in ("left", "right"):
        placed = sorted((x, port) for port, (where, x) in block.ports.items() if where == side)
        names = [port for _, port in placed]
        assert names == [port for port in ports if port in names]
    pins = [pin.x for pin in block.pins]
    for where, x in block.ports.values():
        assert x < min(pins) if where == "left" else x > max(pins)


def test_supplies_label_the_rails(small):
    _, _, cell, block = small
    rails = {label.text: label.origin[1] for label in cell.labels
             if (label.layer, label.texttype) == layer("met1.label").pair}
    assert set(rails) == {"vdd", "vss"}
    assert rails["vss"] < min(pin.y for pin in block.pins) < rails["vdd"]


def test_nor_series_node_runs_in_the_channel():
    _, block = draw_block("nor", NOR, ["a", "b", "y", "vdd", "vss"])
    middle = [pin for pin in block.pins if pin.net == "mid"]
    assert sorted((pin.device, pin.terminal) for pin in middle) == [("XPA", "drain"),
                                                                   ("XPB", "source")]
    assert block.track_of("mid") is not None


def test_supply_terminals_tie_to_the_rail():
    _, block = draw_block("inverter", INVERTER, ["a", "y", "vdd", "vss"])
    assert sorted((pin.device, pin.terminal) for pin in block.pins) == [
        ("XIN", "drain"), ("XIN", "gate"), ("XIP", "drain"), ("XIP", "gate")]


# ---------------------------------------------------------------------------
# Determinism
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(SMALL))
def test_same_list_draws_the_same_cell(name):
    devices, ports = SMALL[name]
    first, _ = draw_block(name, devices, ports)
    second, _ = draw_block(name, list(devices), list(ports))
    assert fingerprint(first) == fingerprint(second)


def test_rendered_block_is_repeatable(netlist_dir):
    path = netlist_dir / "sc_cmfb.spice"
    _, (first, _) = netlist_block(path)
    _, (second, _) = netlist_block(path)
    assert fingerprint(first) == fingerprint(second)


def test_order_follows_shared_nets():
    devices = [
        Device("XA", NMOS, "p", "g1", "vss", "vss", 0.42, 0.15),
        Device("XB", NMOS, "r", "g2", "vss", "vss", 0.42, 0.15),
        Device("XC", NMOS, "q", "p", "vss", "vss", 0.42, 0.15),
    ]
    rails = check_devices(devices)
    order = order_stacks(pair_stacks(devices, rails), rails)
    assert [stack["n"].name for stack in order] == ["XA", "XC", "XB"]


# ---------------------------------------------------------------------------
# Refused lists
# ---------------------------------------------------------------------------
def test_unknown_model_fails_with_its_name():
    devices = INVERTER + [Device("XHV", "sky130_fd_pr__nfet_g5v0d10v5", "y", "a", "vss", "vss",
                                 0.42, 0.5)]
    with pytest.raises(LayoutError, match="XHV.*nfet_g5v0d10v5"):
        draw_block("odd", devices, ["a", "y", "vdd", "vss"])


def test_second_body_net_fails():
    devices = INVERTER + [Device("XN2", NMOS, "y", "a", "vss", "vsub", 0.42, 0.15)]
    with pytest.raises(LayoutError, match="XN2 on vsub"):
        draw_block("bodies", devices, ["a", "y", "vdd", "vss"])


def test_gate_on_a_supply_fails():
    devices = INVERTER + [Device("XOFF", NMOS, "y", "vss", "vss", "vss", 0.42, 0.15)]
    with pytest.raises(LayoutError, match="XOFF"):
        draw_block("tied", devices, ["a", "y", "vdd", "vss"])


def test_repeated_name_fails():
    with pytest.raises(LayoutError, match="XIN"):
        draw_block("twice", INVERTER + INVERTER[:1], ["a", "y", "vdd", "vss"])


# ---------------------------------------------------------------------------
# Rendered blocks
# ---------------------------------------------------------------------------
def test_rendered_block_draws_every_transistor(rendered):
    netlist, cell, _ = rendered
    for polarity, implant in (("n", "nsdm"), ("p", "psdm")):
        devices = [device for device in netlist.devices if device.polarity == polarity]
        diff = gdstk.boolean(shapes(cell, "diff"), shapes(cell, implant), "and")
        gates = gdstk.boolean(shapes(cell, "poly"), diff, "and")
        assert area(gates) == pytest.approx(gate_area(devices), rel=1e-6)


def test_rendered_block_columns_are_unique(rendered):
    _, cell, block = rendered
    boxes = sorted(box(polygon) for polygon in shapes(cell, "met2"))
    for first, second in zip(boxes, boxes[1:]):
        assert second[0] - first[2] >= rule("met2_space") - 1e-9
    assert len(boxes) == len(block.verticals)


def test_rendered_block_routes_every_shared_net(rendered):
    netlist, _, block = rendered
    counts = {}
    for pin in block.pins:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    for net, count in counts.items():
        if count > 1 or net in netlist.block_ports():
            assert block.track_of(net) is not None, net


def test_tracks_keep_a_met3_space(rendered):
    _, cell, _ = rendered
    tracks = [box(polygon) for polygon in shapes(cell, "met3")]
    for first, second in itertools.combinations(tracks, 2):
        gap_x = max(second[0] - first[2], first[0] - second[2])
        gap_y = max(second[1] - first[3], first[1] - second[3])
        assert max(gap_x, gap_y) >= rule("met3_space") - 1e-9


def test_shuffled_list_keeps_every_pin_on_its_own_column(netlist_dir):
    netlist = read_netlist(netlist_dir / "cds_sw.spice")
    devices = list(netlist.devices)
    random.Random(7).shuffle(devices)
    _, block = draw_block("shuffled", devices, netlist.block_ports())
    columns = [x for _, x, _, _ in block.verticals]
    assert len(columns) == len(set(columns))
    assert min(b - a for a, b in zip(sorted(columns), sorted(columns)[1:])) >= (
        column_width() + rule("met2_space") - 1e-9)
