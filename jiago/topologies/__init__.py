# ===========================================================================
# __init__.py
# Registry of sizable topologies
# ===========================================================================
from jiago.topologies import folded_cascode

TOPOLOGIES = {"folded_cascode": folded_cascode}


class TopologyError(ValueError):
    pass


def get(name):
    try:
        return TOPOLOGIES[name]
    except KeyError:
        known = ", ".join(sorted(TOPOLOGIES))
        raise TopologyError(f"topology {name!r} is unknown (known: {known})") from None
