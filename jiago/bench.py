# ===========================================================================
# bench.py
# ngspice benches rendered from Jinja2 templates
# ===========================================================================
from pathlib import Path

import jinja2

from jiago import netlist, sizing
from jiago.spice import models

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "bench"
IBIAS = "10u"
PIXEL_LEVEL = 0.9
PREDICTION_STEP = 0.25

# Device paths inside cds_amp_probe
PROBED = (
    ("m1",  "xdut.xota.xpair.xm1", "input_pair"),
    ("mt",  "xdut.xota.xpair.xmt", "input_pair"),
    ("m3",  "xdut.xota.xm3",       "fc_ota"),
    ("m5",  "xdut.xota.xm5",       "fc_ota"),
    ("m7",  "xdut.xota.xm7",       "fc_ota"),
    ("m9",  "xdut.xota.xm9",       "fc_ota"),
    ("mca", "xdut.xota.xmca",      "fc_ota"),
)


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                              trim_blocks=True, lstrip_blocks=True)


def netlist_paths(netlist_dir):
    return [str((Path(netlist_dir) / f"{cell}.spice").resolve()) for cell in netlist.CELLS]


def render_prediction(corner, design_spec, sizing_path, netlist_dir):
    """The prediction bench of one corner: op, open-loop ac and slew."""
    table = sizing.load(sizing_path)
    source = str(sizing_path)
    probed, paths = [], {}
    for name, path, cell in PROBED:
        part = sizing.device(table, cell, name, source)
        model = f"sky130_fd_pr__{part.model}"
        probed.append((name, path, model))
        paths[name] = f"{path}.m{model}"
    load = design_spec.load_per_side_pf
    return environment().get_template("prediction.sp.j2").render(
        corner=corner,
        header=models.corner_header(corner.process, corner.res, corner.cap).rstrip(),
        netlists=netlist_paths(netlist_dir),
        vocm=round(design_spec.input_range.vocm_v(corner.vdd), 6),
        vcmi=design_spec.input_range.vcmi_v,
        pixel=PIXEL_LEVEL, ibias=IBIAS, load=f"{load:g}p", step=PREDICTION_STEP,
        probed=probed, tail=paths["mt"], branch=paths["m3"], sink=paths["m9"])
