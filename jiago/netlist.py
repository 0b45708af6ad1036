# ===========================================================================
# netlist.py
# Schematic netlists rendered from Jinja2 templates
# ===========================================================================
from pathlib import Path

import jinja2

from jiago import sizing

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "netlist"
CELLS = ("input_pair", "fc_ota", "sc_cmfb", "cds_sw", "cds_amp", "cds_amp_probe")


# The kit's models scale each device's mismatch by 1/sqrt(W L mult), and
# ngspice's m copies one instance with one draw, so mult must equal m for an
# array of m units to have the mismatch of m units.
def fet(part):
    return (f"sky130_fd_pr__{part.model} W={part.width:g} L={part.length:g} "
            f"mult={part.fingers} m={part.fingers}")


def mim(part):
    return (f"sky130_fd_pr__{part.model} W={part.width:g} L={part.length:g} "
            f"mult={part.count} m={part.count}")


def template_environment(folder):
    """Strict Jinja2 environment of one template folder."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True, lstrip_blocks=True)


def environment():
    env = template_environment(TEMPLATES)
    env.globals.update(fet=fet, mim=mim)
    return env


def render_input_pair(sizes, source):
    template = environment().get_template("input_pair.spice.j2")
    return template.render(m1=sizes.m1, m2=sizes.m2, mt=sizes.mt, source=source)


def render(cell, table, source):
    """One cell's netlist from a loaded sizing table."""
    if cell == "input_pair":
        return render_input_pair(sizing.input_pair(table, source), source)
    devices = sizing.cell_devices(table, cell, source) if cell in table else {}
    parts = sizing.capacitors(table, source) if cell in ("sc_cmfb", "cds_sw") else {}
    try:
        return environment().get_template(f"{cell}.spice.j2").render(
            devices=devices, c=parts, source=source)
    except jinja2.UndefinedError as error:
        raise sizing.SizingError(f"{source}: cell {cell} needs a size that is missing "
                                 f"({error.message})") from None


def write_all(sizing_path, out_dir):
    """Write every cell's schematic netlist; returns the written paths."""
    source = str(sizing_path)
    table = sizing.load(sizing_path)
    texts = {cell: render(cell, table, source) for cell in CELLS}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = out_dir / f"{cell}.spice"
        path.write_text(text)
        written.append(path)
    return written
