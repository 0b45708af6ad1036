# ===========================================================================
# kit.py
# Process kit lookup under PDK_ROOT
# ===========================================================================
import os
from pathlib import Path

KITS = {"sky130": "sky130A"}


class KitError(ValueError):
    pass


def resolve(name="sky130"):
    """Path of an installed kit that jiago draws for."""
    if name not in KITS:
        raise KitError(f"kit {name!r} is not supported; jiago draws for {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KITS[name]
    if not path.is_dir():
        raise KitError(f"kit {name!r} is not installed at {path}")
    return path
