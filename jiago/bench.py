# ===========================================================================
# bench.py
# ngspice benches rendered from Jinja2 templates
# ===========================================================================
import dataclasses
from pathlib import Path

from jiago import netlist, sizing
from jiago.spice import models

TEMPLATES = Path(__file__).resolve().parent.parent / "templates" / "bench"
IBIAS = "10u"
PIXEL_LEVEL = 0.9
PREDICTION_STEP = 0.25
PREDICTION_PROBE = "loop"
SIGNAL_LEVEL = 0.75
SERVO_GAIN = 1000
DC_PATH = "1e12"

# Device paths inside cds_amp_probe
PROBED = (
    ("m1",  "xdut.xota.xpair.xm1", "input_pair"),
    ("mt",  "xdut.xota.xpair.xmt", "input_pair"),
    ("m3",  "xdut.xota.xm3",       "fc_ota"),
    ("m5",  "xdut.xota.xm5",       "fc_ota"),
    ("m7",  "xdut.xota.xm7",       "fc_ota"),
    ("m9",  "xdut.xota.xm9",       "fc_ota"),
    ("mvb", "xdut.xota.xmvb",      "fc_ota"),
)


# Benches that signoff runs, rendered by `jiago benches`
SIGNOFF_BENCHES = ("op", "ac", "loop", "cmloop", "step", "bigstep", "wake", "swing", "mc",
                   "noise")


# ---------------------------------------------------------------------------
# Readout slot of the transient benches, in ns
# ---------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Phases:
    phi1_rise:  float
    phi1e_fall: float
    phi1_fall:  float
    phi2_rise:  float
    phi2_fall:  float


@dataclasses.dataclass(frozen=True)
class Slot:
    """en low for en_rise, a bias start-up wait, then phi1 and phi2."""
    vocm_fraction: float
    vcmi:          float
    load:          str
    ibias:         str   = IBIAS
    en_rise:       float = 10000.0
    wake_wait:     float = 200.0
    phi1:          float = 50.0
    phi1e_lead:    float = 2.0
    nonoverlap:    float = 2.0
    phi2:          float = 250.0
    edge:          float = 0.5
    print_step:    float = 0.05
    max_step:      float = 5.0
    off_window:    float = 1000.0
    slot_phase:    float = 50.0

    def phases(self, slots=1, phi2=None):
        phi2 = self.phi2 if phi2 is None else phi2
        start = self.en_rise + self.wake_wait
        found = []
        for _ in range(slots):
            phi1_fall = start + self.phi1
            phi2_rise = phi1_fall + self.edge + self.nonoverlap
            phi2_fall = phi2_rise + phi2
            found.append(Phases(start, phi1_fall - self.phi1e_lead, phi1_fall,
                                phi2_rise, phi2_fall))
            start = phi2_fall + self.edge + self.nonoverlap
        return found

    def stop(self, slots=1, phi2=None):
        return self.phases(slots, phi2)[-1].phi2_fall + self.edge

    @property
    def save_from(self):
        return self.en_rise - self.off_window


def nanoseconds(value):
    return f"{value:.6g}n"


def environment():
    env = netlist.template_environment(TEMPLATES)
    env.filters["ns"] = nanoseconds
    return env


def netlist_paths(netlist_dir):
    return [str((Path(netlist_dir) / f"{cell}.spice").resolve()) for cell in netlist.CELLS]


def render_prediction(corner, design_spec, sizing_path, netlist_dir):
    """The prediction bench of one corner: op, open-loop ac, loop probe and slew."""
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
        probed=probed, tail=paths["mt"], branch=paths["m3"], sink=paths["m9"],
        signal=SIGNAL_LEVEL, servo_gain=SERVO_GAIN, dc_path=DC_PATH, probe=PREDICTION_PROBE)


# ---------------------------------------------------------------------------
# Benches of the specification rows
# ---------------------------------------------------------------------------
def slot_for(design_spec):
    return Slot(vocm_fraction=design_spec.input_range.vocm_fraction,
                vcmi=design_spec.input_range.vcmi_v,
                load=f"{design_spec.load_per_side_pf:g}p")


def render_signoff_bench(name, design_spec):
    """One bench deck for signoff; models, corner and cells come from signoff."""
    slot = slot_for(design_spec)
    step_in = design_spec.step_v / design_spec.closed_loop_gain
    return environment().get_template(f"{name}.sp.j2").render(
        name=name, s=slot, gain=design_spec.closed_loop_gain, step_in=step_in,
        bigstep_in=design_spec.step_v, signal=SIGNAL_LEVEL, servo_gain=SERVO_GAIN,
        dc_path=DC_PATH)


def write_signoff_benches(design_spec, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in SIGNOFF_BENCHES:
        path = out_dir / f"{name}.sp"
        path.write_text(render_signoff_bench(name, design_spec))
        written.append(path)
    return written


# ---------------------------------------------------------------------------
# Benches run by the project itself
# ---------------------------------------------------------------------------
class DeckError(ValueError):
    pass


def standalone_deck(name, corner, design_spec, netlist_dir, header, note, text=None):
    """A signoff bench deck made runnable without signoff: the model header,
    the temperature and the schematic netlists first. The bench sets vdd to
    1.8 V, and ngspice keeps the last .param of a name, so the corner's
    supply and the header's parameters go again just before .end, where
    signoff puts them. `text` stands in for the rendered bench where a test
    runs a deck of its own."""
    cells = "".join(f".include {path}\n" for path in netlist_paths(netlist_dir))
    if text is None:
        text = render_signoff_bench(name, design_spec)
    lines = text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise DeckError(f"bench {name} has no .end line")
    repeated = [f".param vdd={corner.vdd:g}"] + [
        line for line in header.splitlines() if line.startswith(".param")]
    lines[ends[-1]:ends[-1]] = repeated
    return (f"* {name} bench at corner {corner.name}, {note}\n{header}"
            f".temp {corner.temp:g}\n{cells}" + "\n".join(lines) + "\n")
