# ===========================================================================
# models.py
# Kit model loading for ngspice decks
# ===========================================================================
"""Loading sky130.lib.spice through `.lib` costs about 9 s per ngspice start.
Every run but the gm/ID tables includes the section's files directly, which
loads in well under a second with the same result."""

import re
from pathlib import Path

from jiago import kit

LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
START_UP = Path("libs.tech/ngspice/spinit")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_FILES = {"high": "high", "low": "low", "nominal": "nom"}
PASSIVE_CORNERS = {"high": "high", "low": "low", "nominal": "typical"}


class ModelError(ValueError):
    pass


def library_path(kit_name="sky130"):
    path = kit.resolve(kit_name) / LIBRARY
    if not path.is_file():
        raise ModelError(f"kit model library {path} is missing")
    return path


def section_lines(process, kit_name="sky130"):
    """The lines of one `.lib` section of the kit library, as written."""
    path = library_path(kit_name)
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
            continue
        if inside and words[:1] == [".endl"]:
            return lines
        if inside:
            lines.append(line)
    raise ModelError(f"process {process!r} is not a section of {path}")


def corner_header(process, res="nominal", cap="nominal", kit_name="sky130"):
    """`.param` and `.include` lines of a corner, with absolute paths.

    The kit's device sections carry nominal passives, so the resistor and
    capacitor files of the section are swapped for the corner's."""
    if res not in PASSIVE_FILES or cap not in PASSIVE_FILES:
        raise ModelError(f"passive corner res={res!r} cap={cap!r} is not high, low or nominal")
    base = library_path(kit_name).parent
    header = []
    for line in section_lines(process, kit_name):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = re.match(r"\.include\s+(\S+)", stripped)
        if not match:
            header.append(stripped)
            continue
        name = match.group(1).strip("'\"")
        name = name.replace("parameters_res_nom", f"parameters_res_{PASSIVE_FILES[res]}")
        name = name.replace("parameters_cap_nom", f"parameters_cap_{PASSIVE_FILES[cap]}")
        name = name.replace("res_typical__cap_typical",
                            f"res_{PASSIVE_CORNERS[res]}__cap_{PASSIVE_CORNERS[cap]}")
        target = base / name
        if not target.is_file():
            raise ModelError(f"model file {target} named by section {process} is missing")
        header.append(f".include {target}")
    return "\n".join(header) + "\n"


def library_line(process, kit_name="sky130"):
    """The single `.lib` line that loads a section the slow way."""
    section_lines(process, kit_name)
    return f".lib {library_path(kit_name)} {process}\n"


def start_up_lines(kit_name="sky130"):
    """The `set` lines of the kit's ngspice start-up file. The kit asks for
    ngspice's compatibility mode ngbehavior=hsa, which signoff's runs use
    too; without it the same deck gives other figures (0.27 dB of gain in
    the ac bench at ss_hot)."""
    path = kit.resolve(kit_name) / START_UP
    if not path.is_file():
        raise ModelError(f"kit start-up file {path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    found = [line for line in lines if line.split()[:1] == ["set"]]
    if not found:
        raise ModelError(f"kit start-up file {path} holds no set line")
    return found
