# ===========================================================================
# sc_cmfb.py
# Switched-capacitor CMFB: the Cc and Cr pairs joined to their switch block
# ===========================================================================
from jiago import netlist
from jiago.layout.capacitors import sc_cmfb_capacitors
from jiago.layout.cds_sw import assemble
from jiago.layout.devices import parse_netlist

SC_CMFB_PARTNER = {"ccp": "ccn", "ccn": "ccp", "crtp": "crtn", "crtn": "crtp",
                   "crbp": "crbn", "crbn": "crbp"}

# Cr leaves the array at the bottom, straight into the block under it; Cc
# leaves at the top and comes down outside the rings, cmc on both sides.
SC_CMFB_LEFT = ("ccp", "cmc", "crtp", "crbp")


def sc_cmfb(table, source="sizing", name="sc_cmfb"):
    """The cell from a loaded sizing."""
    array = sc_cmfb_capacitors(table, source, name=f"{name}_capacitors")
    parsed = parse_netlist(netlist.render("sc_cmfb", table, source), "sc_cmfb")
    return assemble(name, array, parsed, SC_CMFB_PARTNER, SC_CMFB_LEFT)


def guard_rings(design, source="sizing"):
    """sc_cmfb draws no ring: it sits inside the outer ring of cds_amp."""
    return {"sc_cmfb": []}
