# ===========================================================================
# design.py
# Devices, draft sizes, cells and switches
# ===========================================================================
import math
from dataclasses import dataclass, field, replace

from jiago.spec import SpecError

BOLTZMANN = 1.380649e-23
MARGIN = 1.2
# Guard for extraction: linear rows and the gain's linear ratio by 10%,
# margins by 5 deg. It is the constraint of the refinement; MARGIN is a goal.
GUARD = 1.1
GUARD_DEG = 5.0
EPSILON = 1e-3

# ---------------------------------------------------------------------------
# Estimates the gm/ID tables do not hold
# ---------------------------------------------------------------------------
# The kit's cgs and cgd outputs leave out the overlap, and the tables hold
# no junction capacitance, so both are added per um of finger width.
OVERLAP_F_PER_UM = 0.25e-15
JUNCTION_F_PER_UM = 0.5e-15
SATURATION_MARGIN = 0.05
GAMMA = 2.0 / 3.0

# ---------------------------------------------------------------------------
# Fixed choices of the first cut
# ---------------------------------------------------------------------------
IBIAS = 10e-6
BIAS_BRANCH = 10e-6
BIAS_BRANCHES = 4
VBIAS_FEED = 4
VBIAS_FEEDS = tuple(range(2, 17))
TAIL_CHAIN = 1
TAIL_CHAINS = (1, 2, 3, 4)
CASCODE_HEADROOM = 0.08
BRANCH_RATIO = 1.25
CC = 50e-15
CR_RATIO = 0.25
CF_START = 0.55e-12
CF_MIN = 0.3e-12
CF_STEP = 0.05e-12
CF_LIMIT = 1.5e-12
CCM_STEP = 10e-15
CCM_LIMIT = 2.0e-12
POWER_DOWN_WIDTH = 0.42
POWER_DOWN_LENGTH = 0.15
TAIL_START = 40e-6
TAIL_STEP = 1.05
FINGER_MAX = 4.0
FINGER_MIN = 1.0
DIODE_WIDTH_MIN = 2.0
TAIL_FINGER_MIN = 1.8
SWITCH_LEVELS = (0.5, 0.9, 1.3)
WAKE_SETTLE = 1e-3
PHI1_S = 50e-9
NON_OVERLAP_S = 2e-9
INVERTER_WIDTH = 2.0
PLATE_WIDTH = 1.0
PRESET_WIDTHS = tuple(0.5 * step for step in range(2, 25))
CM_ERROR_LIMIT = 10e-3
CM_ERROR_SIGMAS = 3.0

PAIR_GM_ID = 16
TAIL_GM_ID = 10
SOURCE_GM_ID = 10
SINK_GM_ID = 12
CASCODE_GM_IDS = (14, 12, 10)
LOAD_LENGTHS = (0.5, 0.75, 1.0, 2.0)
PAIR_LENGTH = 0.3
TAIL_LENGTH = 0.5
SOLVE_TOLERANCE = 1e-5
PREF_GM_ID = 10

N = "nfet_01v8"
P = "pfet_01v8"
NL = "nfet_01v8_lvt"
PL = "pfet_01v8_lvt"


class Infeasible(Exception):
    """A specification that this topology cannot meet, named."""

    def __init__(self, name, figure, detail):
        super().__init__(f"infeasible: {name}: {detail}")
        self.name = name
        self.figure = figure
        self.detail = detail


# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Targets:
    gain_db: float
    ugf_hz: float
    pm_deg: float
    cmfb_pm_deg: float
    settle_s: float
    settle_input_step_s: float
    idd_a: float
    idd_off_a: float

    @classmethod
    def from_spec(cls, spec, margin=MARGIN):
        """Binding rows with the design margin: linear quantities are
        scaled by the margin, so the gain target is 20 log10 of it higher."""
        def bound(name, index, word):
            value = spec.row(name)[index]
            if value is None:
                raise SpecError("missing_field", f"{spec.path}: row {name!r} needs a {word}")
            return value

        def low(name):
            return bound(name, 0, "min")

        def high(name):
            return bound(name, 1, "max")

        return cls(gain_db=low("gain") + 20 * math.log10(margin),
                   ugf_hz=low("ugf") * 1e6 * margin,
                   pm_deg=low("pm") * margin,
                   cmfb_pm_deg=low("cmfb_pm") * margin,
                   settle_s=high("settle") * 1e-9 / margin,
                   settle_input_step_s=high("settle_input_step") * 1e-9 / margin,
                   idd_a=spec.current_budget_ua * 1e-6 / margin,
                   idd_off_a=high("idd_off") * 1e-6 / margin)

    @classmethod
    def guarded(cls, spec, guard=GUARD, guard_deg=GUARD_DEG):
        """Binding rows with the guard for extraction: linear quantities and
        the gain's linear ratio by `guard`, phase margins by `guard_deg`."""
        linear = cls.from_spec(spec, guard)
        return replace(linear, pm_deg=spec.row("pm")[0] + guard_deg,
                       cmfb_pm_deg=spec.row("cmfb_pm")[0] + guard_deg)


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float
    fingers: int = 1

    @property
    def finger_width(self):
        return self.width / self.fingers


@dataclass
class Design:
    devices: dict
    tail: float
    branch: float
    cs: float
    cf: float
    cc: float
    cr: float
    ccm: float
    choices: dict = field(default_factory=dict)
    vbias_feed: int = VBIAS_FEED
    tail_chain: int = TAIL_CHAIN

    def supply_current(self):
        """Estimate before the bias network is solved: the vbias feed is
        vbias_feed copies of the reference diode, and the tail's reference
        chain carries tail_chain bias branches in each of its two legs."""
        return (2 * self.branch + (BIAS_BRANCHES + 2 * (self.tail_chain - 1)) * BIAS_BRANCH
                + (1 + self.vbias_feed) * IBIAS)


class CornerMismatch(ValueError):
    pass


def corner_of(table, spec):
    """Name, supply and temperature of a table's corner, from the spec when
    the spec has that corner. The table must then have been swept at the
    spec corner's process, temperature and passives, and up to at least its
    supply (a lower supply only narrows the range that is used)."""
    swept = table.meta["corner"]
    for corner in spec.corners:
        if corner.name != swept["name"]:
            continue
        for key in ("process", "temp", "res", "cap"):
            if swept.get(key) != getattr(corner, key):
                raise CornerMismatch(f"table of corner {corner.name} was swept with {key} = "
                                     f"{swept.get(key)!r}, the spec has {getattr(corner, key)!r}")
        if corner.vdd > swept["vdd"] + 1e-9:
            raise CornerMismatch(f"table of corner {corner.name} was swept to {swept['vdd']} V, "
                                 f"below the spec's {corner.vdd} V")
        return {"name": corner.name, "vdd": corner.vdd, "temp": corner.temp}
    return {"name": swept["name"], "vdd": swept["vdd"], "temp": swept["temp"]}


def _clip(value, low, high):
    return min(max(value, low), high)


def _diode(table, model, lengths, current, vgs):
    """A diode that drops `vgs`, on the first length that leaves it at least
    DIODE_WIDTH_MIN wide; at the longest length its current is raised to
    reach that width, because narrow devices stray from the 5 um tables.
    Returns the device and its current."""
    for length in lengths:
        point = table.point(model, length, min(vgs, table.vds[-1]), 0.0, vgs=vgs)
        width = current / point.id_per_um
        if width >= DIODE_WIDTH_MIN:
            return Device(model, width, length), current
    return Device(model, DIODE_WIDTH_MIN, length), point.id_per_um * DIODE_WIDTH_MIN


def _width(table, model, length, current, gm_id, vds, vsb=0.0):
    point = table.point(model, length, vds, vsb, gm_id=gm_id)
    return current / point.id_per_um


def _diode_at(table, model, length, gm_id, vsb=0.0):
    """Point of a diode-connected device at a gm/ID, VDS equal to VGS."""
    vds = 0.7
    for _ in range(8):
        point = table.point(model, length, _clip(vds, table.vds[0], table.vds[-1]), vsb,
                            gm_id=gm_id)
        if abs(point.vgs - vds) < 1e-4:
            break
        vds = point.vgs
    return point


def _tail_fingers(part):
    """The tail in as many even fingers as TAIL_FINGER_MIN allows, so that
    its one-finger diode, and the replica branch, take the least current."""
    fingers = 2 * max(1, math.floor(part.width / (2 * TAIL_FINGER_MIN)))
    finger = round(part.width / fingers / 0.005) * 0.005
    return replace(part, width=round(finger * fingers, 4), fingers=fingers)


def _carry(table, model, length, current, vgs, vds, vsb=0.0):
    """Width that carries `current` at a given VGS, VDS and VSB."""
    vds = _clip(vds, table.vds[0], table.vds[-1])
    return current / table.point(model, length, vds, vsb, vgs=vgs).id_per_um


def draft(tail, lengths, cascode_gm_id, cf, ccm, sizing_table, spec, branch_ratio=BRANCH_RATIO,
          cc=CC, vbias_feed=VBIAS_FEED, tail_chain=TAIL_CHAIN):
    """Device widths for a tail current, from the sizing corner's table.

    Every mirror is sized for the VDS it will really see at the sizing
    corner, so its current there is the intended one. The keywords are the
    first cut's fixed choices, which the refinement varies."""
    vdd = corner_of(sizing_table, spec)["vdd"]
    vocm = spec.input_range.vocm_v(vdd)
    vcmi = spec.input_range.vcmi_v
    table = sizing_table
    branch = branch_ratio * tail
    out = branch - tail / 2
    load, cascode = lengths["load"], lengths["cascode"]
    source_gm_id = lengths.get("source_gm_id", SOURCE_GM_ID)
    sink_gm_id = lengths.get("sink_gm_id", SINK_GM_ID)
    source_length = lengths.get("source", load)
    headroom = lengths.get("cascode_headroom", CASCODE_HEADROOM)

    # stack voltages at the sizing corner
    sink_vds = table.point(N, load, 0.3, 0.0, gm_id=sink_gm_id).vdsat + headroom
    source_vds = (table.point(P, source_length, 0.35, 0.0, gm_id=source_gm_id).vdsat
                  + headroom)
    vtail = 0.3
    for _ in range(6):
        vtail = vcmi - table.point(N, PAIR_LENGTH, vdd - source_vds - vtail, vtail,
                                   gm_id=PAIR_GM_ID).vgs
    sink = table.point(N, load, sink_vds, 0.0, gm_id=sink_gm_id)
    source = table.point(P, source_length, source_vds, 0.0, gm_id=source_gm_id)
    devices = {
        "m1":  Device(N, _width(table, N, PAIR_LENGTH, tail / 2, PAIR_GM_ID,
                                vdd - source_vds - vtail, vtail), PAIR_LENGTH),
        "mt":  Device(N, _width(table, N, TAIL_LENGTH, tail, TAIL_GM_ID, vtail), TAIL_LENGTH),
        "m3":  Device(P, branch / source.id_per_um, source_length),
        "m5":  Device(P, _width(table, P, cascode, out, cascode_gm_id, vdd - vocm - source_vds,
                                source_vds), cascode),
        "m7":  Device(N, _width(table, N, cascode, out, cascode_gm_id, vocm - sink_vds,
                                sink_vds), cascode),
        "m9":  Device(N, out / sink.id_per_um, load),
    }
    devices["m2"] = devices["m1"]
    devices["m4"] = devices["m3"]
    devices["m6"] = devices["m5"]
    devices["m8"] = devices["m7"]
    devices["m10"] = devices["m9"]

    # cascode gate diodes, sized so that the sink and the source keep a
    # fixed margin above their saturation voltage at the sizing corner
    cascode_n = table.point(N, cascode, vocm - sink_vds, sink_vds, gm_id=cascode_gm_id)
    cascode_p = table.point(P, cascode, vdd - source_vds - vocm, source_vds, gm_id=cascode_gm_id)
    bnc = cascode_n.vgs + sink_vds
    bpc = cascode_p.vgs + source_vds
    devices["mbnc"], bnc_current = _diode(table, N, (cascode, 1.0, 2.0), BIAS_BRANCH, bnc)
    devices["mbpc"], bpc_current = _diode(table, P, (cascode, 1.0, 2.0), BIAS_BRANCH, bpc)

    # reference diode at the sinks' gate voltage, and the NMOS mirrors
    bn = sink.vgs
    devices["mb0"] = Device(N, _carry(table, N, load, IBIAS, bn, bn), load)
    pref = _diode_at(table, P, load, PREF_GM_ID)
    # the bpr leg and the tail's diode are tail_chain units wide, for matching
    devices["mpb0"] = Device(P, tail_chain * BIAS_BRANCH / pref.id_per_um, load)
    devices["mbn1"] = Device(N, _carry(table, N, load, tail_chain * BIAS_BRANCH, bn,
                                       vdd - pref.vgs), load)
    devices["mbn2"] = Device(N, _carry(table, N, load, bpc_current, bn, vdd - bpc), load)

    # PMOS mirrors from bpr into the NMOS diode and the tail replica
    tail_point = table.point(N, TAIL_LENGTH, vtail, 0.0, gm_id=TAIL_GM_ID)
    devices["mpb1"] = Device(P, _carry(table, P, load, bnc_current, pref.vgs, vdd - bnc), load)

    # the tail's own diode, one tail finger wide, held at the tail's VDS by
    # a replica of the input device at the pair's density
    devices["mt"] = _tail_fingers(devices["mt"])
    unit = devices["mt"].finger_width
    replica = tail * tail_chain * unit / devices["mt"].width
    devices["mbt"] = Device(N, tail_chain * unit, TAIL_LENGTH, tail_chain)
    devices["mr"] = replace(devices["m1"], width=devices["m1"].width * replica / (tail / 2))
    devices["mpb3"] = Device(P, _carry(table, P, load, replica, pref.vgs,
                                       vdd - tail_point.vgs), load)

    # vbias: a diode at the sources' gate voltage, fed by vbias_feed copies
    # of the reference; snap_design and balance set its finger count
    feed = vbias_feed * IBIAS
    devices["mbvb"] = Device(N, vbias_feed * devices["mb0"].width, load)
    devices["mvb"] = Device(P, _carry(table, P, source_length, feed, source.vgs, source.vgs),
                            source_length)

    # power-down: NMOS bias gates and the ibias pin to vss, PMOS bias gates
    # and cmc to vdd, and the inverter that makes the complement of en
    for name in ("mpd_ibias", "mpd_bnc", "mpd_bt", "minv_n"):
        devices[name] = Device(N, POWER_DOWN_WIDTH, POWER_DOWN_LENGTH)
    for name in ("mpd_cmc", "mpd_vbias", "mpd_bpc", "mpd_bpr"):
        devices[name] = Device(P, POWER_DOWN_WIDTH, POWER_DOWN_LENGTH)
    devices["minv_p"] = Device(P, 2 * POWER_DOWN_WIDTH, POWER_DOWN_LENGTH)

    # phase inverters, latch gates, the Cr switches and Cc's plate switches
    devices["inv_n"] = Device(N, INVERTER_WIDTH, 0.15)
    devices["inv_p"] = Device(P, 2 * INVERTER_WIDTH, 0.15)
    devices["logic_n"] = Device(N, POWER_DOWN_WIDTH, 0.15)
    devices["logic_p"] = Device(P, 2 * POWER_DOWN_WIDTH, 0.15)
    devices["cr_n"] = Device(NL, POWER_DOWN_WIDTH, 0.15)
    devices["cr_p"] = Device(PL, 2 * POWER_DOWN_WIDTH, 0.35)
    devices["plate_n"] = Device(NL, PLATE_WIDTH, 0.15)
    devices["plate_p"] = Device(PL, 2 * PLATE_WIDTH, 0.35)

    cr = CR_RATIO * cc
    # swapped plates give a gain of 2 Cs/Cf
    cs = spec.closed_loop_gain / 2 * cf
    return Design(devices=devices, tail=tail, branch=branch, cs=cs, cf=cf,
                  cc=cc, cr=cr, ccm=ccm,
                  choices={"lengths": dict(lengths), "cascode_gm_id": cascode_gm_id,
                           "branch_ratio": branch_ratio, "source_gm_id": source_gm_id,
                           "sink_gm_id": sink_gm_id},
                  vbias_feed=vbias_feed, tail_chain=tail_chain)


def choices_of(design):
    """The choices that a design was built from, by the names of the sizing
    file's [choices] table, which jiago refine reads back."""
    lengths = design.choices["lengths"]
    return {
        "tail_ua": design.tail * 1e6,
        "branch_ratio": design.choices["branch_ratio"],
        "cascode_gm_id": design.choices["cascode_gm_id"],
        "source_gm_id": design.choices["source_gm_id"],
        "sink_gm_id": design.choices["sink_gm_id"],
        "load_um": lengths["load"],
        "source_um": lengths.get("source", lengths["load"]),
        "cascode_headroom_mv": lengths.get("cascode_headroom", CASCODE_HEADROOM) * 1e3,
        "ccm_ff": design.ccm * 1e15,
        "cc_ff": design.cc * 1e15,
        "vbias_feed": design.vbias_feed,
        "tail_chain": design.tail_chain,
        "cf_ff": design.cf * 1e15,
    }


# ---------------------------------------------------------------------------
# Cells and capacitor units
# ---------------------------------------------------------------------------
CELLS = ("input_pair", "fc_ota", "sc_cmfb", "cds_sw")
CELL_MEMBERS = {
    "input_pair": ("m1", "m2", "mt"),
    "sc_cmfb":    ("cr_n", "cr_p", "plate_n", "plate_p", "preset_n", "preset_p", "dummy_n",
                   "dummy_p"),
    "cds_sw":     ("switch_n", "switch_p", "short_n", "short_p", "inv_n", "inv_p",
                   "logic_n", "logic_p"),
}
MIM_UNIT = 100e-15


def cell_of(name):
    for cell, members in CELL_MEMBERS.items():
        if name in members:
            return cell
    return "fc_ota"


def mim_units(design):
    """Unit cap_mim_m3_1 arrays: Cs, Cf and Ccm in units near MIM_UNIT, Cc
    and Cr as one unit each."""
    from jiago.sizing import MIM_MODEL, Capacitor, mim_side

    units = {}
    for name, value, arrayed in (("cs", design.cs, True), ("cf", design.cf, True),
                                 ("cc", design.cc, False), ("cr", design.cr, False),
                                 ("ccm", design.ccm, True)):
        if value <= 0:
            continue
        count = max(1, round(value / MIM_UNIT)) if arrayed else 1
        side = mim_side(value / count)
        units[name] = Capacitor(name, MIM_MODEL, side, side, count)
    return units


# ---------------------------------------------------------------------------
# Snapping to the layout grid
# ---------------------------------------------------------------------------
def _snapped(device, multiple=1, finger_min=FINGER_MIN):
    fingers = max(multiple, multiple * math.ceil(device.width / (multiple * FINGER_MAX)))
    finger = max(finger_min, round(device.width / fingers / 0.005) * 0.005)
    finger = round(finger, 3)
    return replace(device, width=round(finger * fingers, 4), fingers=fingers)


# Mirrors share one finger width with their reference device, so every
# ratio is a finger count and every finger sits in the same model bin.
FAMILIES = (
    ("mb0",  ("m9", "m10", "mbn1", "mbn2", "mbvb")),
    ("mpb0", ("mpb1", "mpb3")),
    ("m3",   ("m4", "mvb")),
    ("mt",   ("mbt",)),
)


def snap_design(design):
    devices = {}
    for name, part in design.devices.items():
        if name in ("m1", "m2"):
            devices[name] = _snapped(part, multiple=8, finger_min=TAIL_FINGER_MIN)
        elif name == "mt":
            devices[name] = part if part.fingers > 1 else _tail_fingers(part)
        else:
            devices[name] = _snapped(part, finger_min=0.42)
    for reference, members in FAMILIES:
        unit = devices[reference].finger_width
        for name in members:
            part = design.devices[name]
            fingers = max(1, round(part.width / unit))
            devices[name] = replace(part, width=round(unit * fingers, 4), fingers=fingers)
    return replace(design, devices=devices)


# ---------------------------------------------------------------------------
# Switches
# ---------------------------------------------------------------------------
def switch_width(tables, spec, cs, taus, default_tau):
    """nfet_01v8_lvt width of the transmission gates (the pfet is twice as
    wide), so that R_on Cs stays under a tenth of the loop time constant.

    `taus` maps corner names to their time constant; a crossing corner
    takes `default_tau`, that of the sizing corner."""
    def limit(corner):
        return taus.get(corner["name"], default_tau) / (10 * cs)

    levels = list(SWITCH_LEVELS) + [spec.input_range.vcmi_v]
    return gate_width(tables, spec, levels, limit, with_vocm=True)


def gate_conductance(table, level, vdd):
    """Conductance per um of nfet_01v8_lvt width of a transmission gate
    whose pfet is twice as wide, at a level between the rails."""
    conductance = 0.0
    # beyond the swept body bias a device is taken as off
    if level <= table.vsb[-1] and vdd - level > 0:
        conductance += table.point(NL, 0.15, table.vds[0], level,
                                   vgs=min(vdd - level, table.vgs[-1])).gds_per_um
    if vdd - level <= table.vsb[-1] and level > 0:
        conductance += 2 * table.point(PL, 0.35, table.vds[0], vdd - level,
                                       vgs=min(level, table.vgs[-1])).gds_per_um
    return conductance


def gate_width(tables, spec, levels, limit, with_vocm=False):
    """Least nfet_01v8_lvt width of a transmission gate (pfet twice as wide)
    whose resistance stays under `limit(corner)` at every level and table."""
    worst = 0.0
    for table in tables:
        corner = corner_of(table, spec)
        vdd = corner["vdd"]
        r_max = limit(corner)
        extra = [spec.input_range.vocm_v(vdd)] if with_vocm else []
        for level in list(levels) + extra:
            level = level(vdd) if callable(level) else level
            if not 0 < level < vdd:
                raise Infeasible("input_range", level,
                                 f"level {level:g} V is outside the {vdd:g} V supply of corner "
                                 f"{corner['name']}")
            conductance = gate_conductance(table, level, vdd)
            if conductance <= 0:
                raise Infeasible("input_range", level,
                                 f"no switch conducts at {level:g} V at corner {corner['name']}")
            worst = max(worst, 1.0 / (conductance * r_max))
    return worst


def gate_pair(width):
    """nfet and pfet of a transmission gate, snapped to the grid."""
    width = max(POWER_DOWN_WIDTH, math.ceil(width / 0.005) * 0.005)
    return (_snapped(Device(NL, width, 0.15), finger_min=0.42),
            _snapped(Device(PL, 2 * width, 0.35), finger_min=0.42))


def add_switches(design, switch, preset):
    """Transmission gates of the phase network and the cmc preset, by the
    nfet width of each; the output short is as wide as the phase switches,
    and each preset switch has a half-size dummy."""
    devices = dict(design.devices)
    devices["switch_n"], devices["switch_p"] = gate_pair(switch)
    devices["short_n"], devices["short_p"] = gate_pair(switch)
    devices["preset_n"], devices["preset_p"] = gate_pair(preset)
    devices["dummy_n"], devices["dummy_p"] = gate_pair(preset / 2)
    return replace(design, devices=devices)
