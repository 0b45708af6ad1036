# ===========================================================================
# test_netlist.py
# Schematic netlist of the input pair
# ===========================================================================
import pytest

from jiago import netlist
from jiago.sizing import SizingError


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


@pytest.fixture(scope="module")
def deck(default_sizing_path, tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    written = netlist.write_all(default_sizing_path, out)
    assert written == [out / "input_pair.spice"]
    return written[0].read_text().splitlines()


def card(deck, name):
    lines = [line.split() for line in deck if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0]


def test_subckt_ports(deck):
    assert card(deck, ".subckt") == [".subckt", "input_pair", "inp", "inn", "d1", "d2", "bn", "vss"]
    assert card(deck, ".ends") == [".ends", "input_pair"]


@pytest.mark.parametrize("instance, device, nodes", [
    ("XM1", "m1", ["d1", "inp", "tail", "vss"]),
    ("XM2", "m2", ["d2", "inn", "tail", "vss"]),
    ("XMT", "mt", ["tail", "bn", "vss", "vss"]),
])
def test_device_cards(deck, default_pair, instance, device, nodes):
    sizes = getattr(default_pair, device)
    words = card(deck, instance)
    assert words[1:5] == nodes
    assert words[5] == f"sky130_fd_pr__{sizes.model}"
    values = parameters(words)
    assert float(values["W"]) == sizes.width
    assert float(values["L"]) == sizes.length
    assert int(values["m"]) == sizes.fingers


def test_garbled_sizing_writes_nothing(cases, tmp_path):
    out = tmp_path / "netlist"
    with pytest.raises(SizingError):
        netlist.write_all(cases / "sizing_garbled.toml", out)
    assert not out.exists()
