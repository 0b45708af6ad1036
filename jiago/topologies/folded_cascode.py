# ===========================================================================
# folded_cascode.py
# gm/ID sizing of the folded-cascode CDS amplifier
# ===========================================================================
import cmath
import math
from dataclasses import dataclass, field, replace

from jiago.lookup import LookupRangeError
from jiago.spec import SpecError

BOLTZMANN = 1.380649e-23
MARGIN = 1.2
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
BIAS_BRANCHES = 5
CMFB_PAIR = 10e-6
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
WAKE_RATIO = 9
ASSIST_WIDTH = 1.0
INVERTER_WIDTH = 2.0
PRESET_ERROR = 5e-3
CMC_PRESET_TAU = 10e-9
CMC_GATE_ESTIMATE = 20e-15
CMC_LEVEL_FRACTION = 0.5
MISMATCH_SHARE = 0.02

PAIR_GM_ID = 16
TAIL_GM_ID = 10
SOURCE_GM_ID = 10
SINK_GM_ID = 12
CASCODE_GM_IDS = (14, 12, 10)
LOAD_LENGTHS = (0.5, 0.75, 1.0, 2.0)
PAIR_LENGTH = 0.3
TAIL_LENGTH = 0.5
CMFB_GM_ID = 15
CMFB_TAIL_ROOM = 0.12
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

    @property
    def output_branch(self):
        return self.branch - self.tail / 2

    def supply_current(self):
        return 2 * self.branch + CMFB_PAIR + BIAS_BRANCHES * BIAS_BRANCH + IBIAS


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


def draft(tail, lengths, cascode_gm_id, cf, ccm, sizing_table, spec):
    """Device widths for a tail current, from the sizing corner's table.

    Every mirror is sized for the VDS it will really see at the sizing
    corner, so its current there is the intended one."""
    vdd = corner_of(sizing_table, spec)["vdd"]
    vocm = spec.input_range.vocm_v(vdd)
    vcmi = spec.input_range.vcmi_v
    table = sizing_table
    branch = BRANCH_RATIO * tail
    out = branch - tail / 2
    load, cascode = lengths["load"], lengths["cascode"]
    source_gm_id = lengths.get("source_gm_id", SOURCE_GM_ID)
    sink_gm_id = lengths.get("sink_gm_id", SINK_GM_ID)
    source_length = lengths.get("source", load)

    # stack voltages at the sizing corner
    sink_vds = table.point(N, load, 0.3, 0.0, gm_id=sink_gm_id).vdsat + CASCODE_HEADROOM
    source_vds = (table.point(P, source_length, 0.35, 0.0, gm_id=source_gm_id).vdsat
                  + CASCODE_HEADROOM)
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

    # vbcm keeps the common-mode pair's tail CMFB_TAIL_ROOM above its vdsat
    pair_width = _width(table, N, TAIL_LENGTH, CMFB_PAIR / 2, CMFB_GM_ID, 0.3, 0.2)
    sink_unit = table.point(N, load, 0.3, 0.0, gm_id=sink_gm_id)
    cms = sink_unit.vdsat + CMFB_TAIL_ROOM
    pair_vgs = table.point(N, TAIL_LENGTH, 0.4, cms, id_per_um=CMFB_PAIR / 2 / pair_width).vgs
    devices["mbcm"], vbcm_current = _diode(table, N, (TAIL_LENGTH, 1.0, 2.0), BIAS_BRANCH,
                                           cms + pair_vgs)
    vbcm = cms + pair_vgs

    # reference diode at the sinks' gate voltage, and the NMOS mirrors
    bn = sink.vgs
    devices["mb0"] = Device(N, _carry(table, N, load, IBIAS, bn, bn), load)
    pref = _diode_at(table, P, load, PREF_GM_ID)
    devices["mpb0"] = Device(P, BIAS_BRANCH / pref.id_per_um, load)
    devices["mbn1"] = Device(N, _carry(table, N, load, BIAS_BRANCH, bn, vdd - pref.vgs), load)
    devices["mbn2"] = Device(N, _carry(table, N, load, bpc_current, bn, vdd - bpc), load)

    # PMOS mirrors from bpr into the NMOS diodes and the tail replica
    tail_point = table.point(N, TAIL_LENGTH, vtail, 0.0, gm_id=TAIL_GM_ID)
    devices["mpb1"] = Device(P, _carry(table, P, load, bnc_current, pref.vgs, vdd - bnc), load)
    devices["mpb2"] = Device(P, _carry(table, P, load, vbcm_current, pref.vgs, vdd - vbcm), load)

    # the tail's own diode, one tail finger wide, held at the tail's VDS by
    # a replica of the input device at the pair's density
    devices["mt"] = _tail_fingers(devices["mt"])
    unit = devices["mt"].finger_width
    replica = tail * unit / devices["mt"].width
    devices["mbt"] = Device(N, unit, TAIL_LENGTH)
    devices["mr"] = replace(devices["m1"], width=devices["m1"].width * replica / (tail / 2))
    devices["mpb3"] = Device(P, _carry(table, P, load, replica, pref.vgs,
                                       vdd - tail_point.vgs), load)

    # common-mode pair and its tail; md at the density of M3 at its own VSD
    devices["mca"] = Device(N, pair_width, TAIL_LENGTH)
    devices["mcb"] = devices["mca"]
    cms = 0.3
    for _ in range(6):
        cms = vbcm - table.point(N, TAIL_LENGTH, 0.4, cms, id_per_um=CMFB_PAIR / 2
                                 / pair_width).vgs
    devices["mct"] = Device(N, _carry(table, N, load, CMFB_PAIR, bn, cms), load)
    bp_vsg = source.vgs
    devices["md"] = Device(P, _carry(table, P, source_length, CMFB_PAIR / 2, bp_vsg, bp_vsg),
                           source_length)
    devices["mwa"] = Device(N, _carry(table, N, load, WAKE_RATIO * CMFB_PAIR / 2, bn,
                                      vdd - bp_vsg), load)

    devices["mdx"] = devices["md"]

    # wake assists: a second diode beside md and mbcm, WAKE_RATIO times as
    # wide and fed WAKE_RATIO times the current, so only the impedance falls
    devices["mda"] = replace(devices["md"], width=devices["md"].width * WAKE_RATIO)
    devices["mva"] = replace(devices["mbcm"], width=devices["mbcm"].width * WAKE_RATIO)
    devices["mpva"] = replace(devices["mpb2"], width=devices["mpb2"].width * WAKE_RATIO)
    devices["assist_n"] = Device(NL, ASSIST_WIDTH, 0.15)
    devices["assist_p"] = Device(PL, 2 * ASSIST_WIDTH, 0.35)

    # power-down: NMOS bias gates and the ibias pin to vss, PMOS bias gates
    # to vdd, and the inverter that makes the complement of en
    for name in ("mpd_ibias", "mpd_bnc", "mpd_vbcm", "mpd_bt", "minv_n"):
        devices[name] = Device(N, POWER_DOWN_WIDTH, POWER_DOWN_LENGTH)
    for name in ("mpd_bp", "mpd_bpc", "mpd_bpr"):
        devices[name] = Device(P, POWER_DOWN_WIDTH, POWER_DOWN_LENGTH)
    devices["minv_p"] = Device(P, 2 * POWER_DOWN_WIDTH, POWER_DOWN_LENGTH)

    # phase inverters, latch gates and the Cr switches
    devices["inv_n"] = Device(N, INVERTER_WIDTH, 0.15)
    devices["inv_p"] = Device(P, 2 * INVERTER_WIDTH, 0.15)
    devices["logic_n"] = Device(N, POWER_DOWN_WIDTH, 0.15)
    devices["logic_p"] = Device(P, 2 * POWER_DOWN_WIDTH, 0.15)
    devices["cr_n"] = Device(NL, POWER_DOWN_WIDTH, 0.15)
    devices["cr_p"] = Device(PL, 2 * POWER_DOWN_WIDTH, 0.35)

    cr = CR_RATIO * CC
    # swapped plates give a gain of 2 Cs/Cf
    cs = spec.closed_loop_gain / 2 * cf
    return Design(devices=devices, tail=tail, branch=branch, cs=cs, cf=cf,
                  cc=CC, cr=cr, ccm=ccm,
                  choices={"lengths": dict(lengths), "cascode_gm_id": cascode_gm_id})


# ---------------------------------------------------------------------------
# Operating point at one corner
# ---------------------------------------------------------------------------
@dataclass
class Bias:
    """Operating points of the devices at one corner, by device name."""
    corner: dict
    points: dict
    voltages: dict
    saturation: dict
    currents: dict = field(default_factory=dict)


def _clip(value, low, high):
    return min(max(value, low), high)


def _diode_point(table, device, current, vsb=0.0):
    """Point of a diode-connected device, by fixed-point iteration on VDS."""
    vds = 0.7
    for _ in range(8):
        vds = _clip(vds, table.vds[0], table.vds[-1])
        vgs = table.gate(device.model, device.length, vds, vsb, current / device.width)
        if abs(vgs - vds) < 1e-4:
            break
        vds = vgs
    return table.point(device.model, device.length, _clip(vds, table.vds[0], table.vds[-1]),
                       vsb, id_per_um=current / device.width)


class BalanceError(LookupRangeError):
    """The common-mode pair cannot balance the source and sink currents."""


def operating_point(design, table, spec):
    """Node voltages, branch currents and device operating points at one
    corner, solved from the bias network: every mirror takes the gate
    voltage of its diode and its own VDS and VSB."""
    corner = corner_of(table, spec)
    vdd = corner["vdd"]
    vocm = spec.input_range.vocm_v(vdd)
    vcmi = spec.input_range.vcmi_v
    device = design.devices
    low, high = table.vds[0], table.vds[-1]
    vsb_high = table.vsb[-1]

    def at(name, current, vds, vsb=0.0):
        part = device[name]
        return table.point(part.model, part.length, _clip(vds, low, high),
                           _clip(vsb, 0.0, vsb_high), id_per_um=current / part.width)

    def driven(name, vgs, vds, vsb=0.0):
        """Current of a device at a given gate voltage."""
        part = device[name]
        return part.width * table.density(part.model, part.length, _clip(vds, low, high),
                                          _clip(vsb, 0.0, vsb_high), vgs)

    def gate(name, current, vds, vsb=0.0):
        """Gate voltage of a device at a given current."""
        part = device[name]
        return table.gate(part.model, part.length, _clip(vds, low, high),
                          _clip(vsb, 0.0, vsb_high), current / part.width)

    def diode_vgs(name, current):
        vgs = 0.7
        for _ in range(8):
            last, vgs = vgs, gate(name, current, vgs)
            if abs(vgs - last) < 1e-4:
                break
        return vgs

    def diode_fed(mirror, diode, gate_voltage):
        """A diode fed by a mirror whose own VDS is the supply less the diode."""
        current = BIAS_BRANCH
        for _ in range(8):
            fed = driven(mirror, gate_voltage, vdd - diode_vgs(diode, current))
            if abs(fed - current) < 1e-4 * current:
                break
            current = fed
        return current, _diode_point(table, device[diode], current)

    # reference and the diodes it feeds
    b0 = _diode_point(table, device["mb0"], IBIAS)
    bn = b0.vgs
    i_pref, pref = diode_fed("mbn1", "mpb0", bn)
    i_bpc, bpc = diode_fed("mbn2", "mbpc", bn)
    i_bnc, bnc = diode_fed("mpb1", "mbnc", pref.vgs)
    i_vbcm, vbcm_point = diode_fed("mpb2", "mbcm", pref.vgs)
    vbcm = vbcm_point.vgs

    # tail replica: mr holds the drain of mbt at the tail's VDS
    i_replica, rt, bt = BIAS_BRANCH, 0.25, 0.6
    for _ in range(10):
        rt = vcmi - gate("mr", i_replica, bt - rt, rt)
        last, bt = bt, gate("mbt", i_replica, rt)
        i_replica = driven("mpb3", pref.vgs, vdd - bt)
        if abs(bt - last) < SOLVE_TOLERANCE:
            break

    # sinks under the NMOS cascodes
    vds9 = 0.2
    for _ in range(10):
        i_sink = driven("m9", bn, vds9)
        last, vds9 = vds9, _clip(bnc.vgs - gate("m7", i_sink, vocm - vds9, vds9), low, high)
        if abs(vds9 - last) < SOLVE_TOLERANCE:
            break
    i_sink = driven("m9", bn, vds9)
    p7 = at("m7", i_sink, vocm - vds9, vds9)

    # tail and pair; the common-mode loop sets the sources to tail/2 + sink
    vsd3, vtail = 0.3, 0.3
    for _ in range(10):
        i_tail = driven("mt", bt, vtail)
        vsd3 = _clip(bpc.vgs - gate("m5", i_sink, (vdd - vsd3) - vocm, vsd3), low, high)
        fold = vdd - vsd3
        last, vtail = vtail, _clip(vcmi - gate("m1", i_tail / 2, fold - vtail, vtail), low, high)
        if abs(vtail - last) < SOLVE_TOLERANCE:
            break
    i_tail = driven("mt", bt, vtail)
    p5 = at("m5", i_sink, (vdd - vsd3) - vocm, vsd3)
    p1 = at("m1", i_tail / 2, vdd - vsd3 - vtail, vtail)
    i_branch = i_tail / 2 + i_sink
    p3 = at("m3", i_branch, vsd3)
    bp = vdd - p3.vgs

    # common-mode pair: md runs at the voltage that M3 needs, and MCa takes
    # what MCb does not; the level of cmc that this needs is the error
    cms = 0.3
    i_md = driven("md", p3.vgs, p3.vgs)
    for _ in range(10):
        last, cms = cms, _clip(vbcm - gate("mcb", i_md, bp - cms, cms), low, high)
        if abs(cms - last) < SOLVE_TOLERANCE:
            break
    i_pair = driven("mct", bn, cms)
    i_mca = i_pair - i_md
    if i_mca <= 0:
        raise BalanceError(f"the common-mode pair ({i_pair * 1e6:.2f} uA) cannot carry md's "
                           f"{i_md * 1e6:.2f} uA at corner {corner['name']}")
    dx = _diode_point(table, device["mdx"], i_mca)
    pca = at("mca", i_mca, (vdd - dx.vgs) - cms, cms)
    cmc = cms + pca.vgs

    points = {
        "m1": p1,
        "mt": at("mt", i_tail, vtail),
        "m3": p3,
        "m5": p5,
        "m7": p7,
        "m9": at("m9", i_sink, vds9),
        "mbnc": bnc, "mbpc": bpc, "md": at("md", i_md, p3.vgs),
        "mca": pca,
    }
    voltages = {"vdd": vdd, "vocm": vocm, "vcmi": vcmi, "tail": vtail, "fold": vdd - vsd3,
                "bn": bn, "bnc": bnc.vgs, "bpc": vdd - bpc.vgs, "bp": bp, "bpr": vdd - pref.vgs,
                "bt": bt, "rt": rt, "vbcm": vbcm, "cmc": cmc, "cms": cms,
                "vds9": vds9, "vsd3": vsd3}
    vds = {"m1": vdd - vsd3 - vtail, "mt": vtail, "m3": vsd3, "m5": vdd - vsd3 - vocm,
           "m7": vocm - vds9, "m9": vds9, "mct": cms, "mr": bt - rt, "mbt": rt}
    vdsat = {name: points[name].vdsat for name in ("m1", "mt", "m3", "m5", "m7", "m9")}
    vdsat["mct"] = at("mct", i_pair, cms).vdsat
    vdsat["mr"] = at("mr", i_replica, bt - rt, rt).vdsat
    vdsat["mbt"] = at("mbt", i_replica, rt).vdsat
    saturation = {name: vds[name] - vdsat[name] for name in vds}
    currents = {"tail": i_tail, "branch": i_branch, "sink": i_sink, "pair": i_pair,
                "md": i_md, "replica": i_replica, "reference": IBIAS,
                "bias": i_pref + i_bpc + i_bnc + i_vbcm + i_replica,
                "cm_error": cmc - vbcm}
    currents["supply"] = 2 * i_branch + i_pair + currents["bias"] + IBIAS
    return Bias(corner=corner, points=points, voltages=voltages, saturation=saturation,
                currents=currents)


# ---------------------------------------------------------------------------
# Figures at one corner
# ---------------------------------------------------------------------------
def _crossover(gain_of):
    """First frequency where the loop gain magnitude falls to one."""
    low, high = 1e3, 1e11
    if abs(gain_of(low)) < 1:
        return None
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain_of(middle)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def _margin(gain_of):
    """Crossover and phase margin of a negative-feedback loop gain."""
    crossover = _crossover(gain_of)
    if crossover is None:
        return None, 180.0
    phase = math.degrees(cmath.phase(gain_of(crossover)))
    return crossover, 180.0 + phase if phase <= 0 else phase - 180.0


def _pole(frequency, pole):
    return 1.0 / (1.0 + 1j * frequency / pole)


def figures(design, table, spec, ccm=None):
    """Predicted figures of the design at the table's corner."""
    bias = operating_point(design, table, spec)
    p = bias.points
    device = design.devices
    width = {name: device[name].width for name in device}
    tail = bias.currents["tail"]
    ccm = design.ccm if ccm is None else ccm
    temp_k = bias.corner["temp"] + 273.15

    def per(name, quantity):
        return getattr(p[name], quantity) * width[name]

    gm = {name: per(name, "gm_per_um") for name in ("m1", "mt", "m3", "m5", "m7", "m9", "mca")}
    gds = {name: per(name, "gds_per_um") for name in ("m1", "mt", "m3", "m5", "m7", "m9", "mca")}
    gmb = {name: per(name, "gmbs_per_um") for name in ("m5", "m7")}
    ro = {name: 1.0 / value for name, value in gds.items()}
    gm_diode = per("md", "gm_per_um")

    # output resistance and gain
    lower_fold = 1.0 / (gds["m3"] + gds["m1"])
    up = (gm["m5"] + gmb["m5"]) * ro["m5"] * lower_fold + ro["m5"] + lower_fold
    down = (gm["m7"] + gmb["m7"]) * ro["m7"] * ro["m9"] + ro["m7"] + ro["m9"]
    rout = up * down / (up + down)
    gain = gm["m1"] * rout

    # capacitances
    cin = per("m1", "cgg_per_um") + OVERLAP_F_PER_UM * width["m1"]
    beta = design.cf / (design.cf + design.cs + cin)
    beta_input_step = design.cf / (design.cf + spec.closed_loop_gain * design.cf + cin)
    c_parasitic = ((per("m5", "cgd_per_um") + OVERLAP_F_PER_UM * width["m5"]
                    + JUNCTION_F_PER_UM * width["m5"])
                   + (per("m7", "cgd_per_um") + OVERLAP_F_PER_UM * width["m7"]
                      + JUNCTION_F_PER_UM * width["m7"]))
    c_load = spec.load_per_side_pf * 1e-12
    c_out = c_load + design.cf * (1 - beta) + design.cc + c_parasitic
    c_out_input_step = c_load + design.cf * (1 - beta_input_step) + design.cc + c_parasitic
    c_fold = (per("m5", "cgs_per_um") + (OVERLAP_F_PER_UM + JUNCTION_F_PER_UM) * width["m5"]
              + (OVERLAP_F_PER_UM + JUNCTION_F_PER_UM) * (width["m3"] + width["m1"])
              + per("m3", "cgd_per_um") + per("m1", "cgd_per_um"))
    c_cascode = (per("m7", "cgs_per_um") + (OVERLAP_F_PER_UM + JUNCTION_F_PER_UM) * width["m7"]
                 + (OVERLAP_F_PER_UM + JUNCTION_F_PER_UM) * width["m9"] + per("m9", "cgd_per_um"))
    fold_pole = (gm["m5"] + gmb["m5"]) / (2 * math.pi * c_fold)
    cascode_pole = (gm["m7"] + gmb["m7"]) / (2 * math.pi * c_cascode)
    feedforward_zero = gm["m1"] / (2 * math.pi * design.cf)

    # differential loop
    def open_loop(frequency, load=c_out):
        dominant = 1.0 / (2 * math.pi * rout * load)
        return (gain * _pole(frequency, dominant) * _pole(frequency, fold_pole)
                * _pole(frequency, cascode_pole))

    def loop(frequency, network_beta=beta, load=c_out):
        return (network_beta * open_loop(frequency, load)
                * (1 - 1j * frequency / feedforward_zero))

    ugf = _crossover(open_loop) or 0.0
    loop_ugf, pm = _margin(loop)
    loop_ugf_input_step, pm_input_step = _margin(
        lambda f: loop(f, beta_input_step, c_out_input_step))
    # a full slew moves half the tail current into each side's load
    slew = tail / (2 * c_out)

    # settling of both steps, half of each step a side
    settle = _settling(spec.step_v / 2, loop_ugf, slew)
    settle_input_step = _settling(spec.step_v * spec.closed_loop_gain / 2,
                                  loop_ugf_input_step, tail / (2 * c_out_input_step))

    # common-mode loop in both phases
    c_gate = per("mca", "cgg_per_um") + OVERLAP_F_PER_UM * width["mca"]
    c_bp = (2 * (per("m3", "cgg_per_um") + OVERLAP_F_PER_UM * width["m3"])
            + per("md", "cgg_per_um") + (OVERLAP_F_PER_UM + 2 * JUNCTION_F_PER_UM) * width["md"]
            + JUNCTION_F_PER_UM * width["mcb"])
    bp_pole = gm_diode / (2 * math.pi * c_bp)
    mirror = gm["m3"] / gm_diode
    common_mode = {}
    for phase, switched in (("phi1", 0.0), ("phi2", 2 * design.cr)):
        divider = (2 * design.cc + switched) / (2 * design.cc + switched + ccm + c_gate)
        load = c_out if phase == "phi2" else c_load + design.cf + design.cc + c_parasitic

        def cm_loop(frequency, divider=divider, load=load):
            dominant = 1.0 / (2 * math.pi * rout * load)
            return (divider * gm["mca"] / 2 * mirror * rout * _pole(frequency, dominant)
                    * _pole(frequency, bp_pole) * _pole(frequency, fold_pole))

        crossover, margin = _margin(cm_loop)
        common_mode[phase] = {"divider": divider, "ugf_hz": crossover or 0.0, "pm_deg": margin,
                              "dc_gain_db": 20 * math.log10(abs(cm_loop(1.0)))}
    worst = worst_phase(common_mode)

    # noise of one CDS sample, differential
    kt = BOLTZMANN * temp_k
    sampled = 2 * kt * (design.cs + design.cf + cin) / design.cf ** 2
    noise_factor = 1 + (gm["m3"] + gm["m9"]) / gm["m1"]
    amplified = 2 * kt * GAMMA * noise_factor / (beta * c_out)

    return {
        "corner": bias.corner["name"],
        "gm": gm, "ro": ro,
        "rout_ohm": rout,
        "gain_db": 20 * math.log10(gain),
        "ugf_hz": ugf,
        "loop_ugf_hz": loop_ugf or 0.0,
        "pm_deg": pm,
        "slew_v_per_s": slew,
        "cmfb": common_mode,
        "cmfb_pm_deg": common_mode[worst]["pm_deg"],
        "cmfb_phase": worst,
        "noise_v": math.sqrt(sampled + amplified),
        "settle_s": settle,
        "settle_input_step_s": settle_input_step,
        "idd_a": bias.currents["supply"],
        "tail_a": tail, "branch_a": bias.currents["branch"], "sink_a": bias.currents["sink"],
        "cm_error_v": bias.currents["cm_error"],
        "bigstep_room_v": (min(bias.saturation["m5"], bias.saturation["m7"])
                           - spec.step_v * spec.closed_loop_gain / 2),
        "idd_off_a": leakage(design, table, spec),
        "c_out_f": c_out, "c_in_f": cin, "beta": beta,
        "fold_pole_hz": fold_pole, "cascode_pole_hz": cascode_pole, "bp_pole_hz": bp_pole,
        "saturation": bias.saturation, "voltages": bias.voltages,
    }


def tail_halved(design):
    """The design with the tail width halved; the bias network then sets
    every current, and the common-mode loop lowers the PMOS sources."""
    devices = dict(design.devices)
    devices["mt"] = replace(devices["mt"], width=devices["mt"].width / 2)
    return replace(design, devices=devices)


def worst_phase(common_mode):
    """The clock phase with the lower common-mode phase margin."""
    phases = sorted(common_mode)
    for phase in phases:
        if math.isnan(common_mode[phase]["pm_deg"]):
            return phase
    return min(phases, key=lambda phase: common_mode[phase]["pm_deg"])


def _settling(step, crossover, slew_rate):
    """Slewing, then first-order settling to within EPSILON of the step."""
    if not crossover:
        return math.inf
    tau = 1.0 / (2 * math.pi * crossover)
    if step / tau <= slew_rate:
        return tau * math.log(1.0 / EPSILON)
    return step / slew_rate - tau + tau * math.log(slew_rate * tau / (EPSILON * step))


def leakage(design, table, spec):
    """Gated supply current: every device off with the whole supply across it."""
    vdd = corner_of(table, spec)["vdd"]
    vds = min(vdd, table.vds[-1])
    total = 0.0
    for part in design.devices.values():
        if part.model not in (N, P):
            continue
        point = table.point(part.model, part.length, vds, 0.0, vgs=0.0)
        total += point.id_per_um * part.width
    return total


# ---------------------------------------------------------------------------
# Cells and capacitor units
# ---------------------------------------------------------------------------
CELLS = ("input_pair", "fc_ota", "sc_cmfb", "cds_sw")
CELL_MEMBERS = {
    "input_pair": ("m1", "m2", "mt"),
    "sc_cmfb":    ("cr_n", "cr_p", "preset_n", "preset_p", "dummy_n", "dummy_p"),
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
    ("mb0",  ("m9", "m10", "mbn1", "mbn2", "mwa")),
    ("mpb0", ("mpb1", "mpb2", "mpb3", "mpva")),
    ("md",   ("m3", "m4", "mdx", "mda")),
    ("mt",   ("mbt",)),
    ("mbcm", ("mva",)),
)


def balance(design, table, spec, rounds=4):
    """Trim the common-mode pair's tail so that, with cmc at vbcm, each half
    carries exactly what md needs at the sizing corner; the output common
    mode then sits at vocm there, and the other corners track it."""
    for _ in range(rounds):
        currents = operating_point(design, table, spec).currents
        part = design.devices["mct"]
        width = part.width * 2 * currents["md"] / currents["pair"]
        width = max(0.42, round(width / 0.005) * 0.005)
        if abs(width - part.width) < 0.005:
            break
        devices = dict(design.devices)
        devices["mct"] = replace(part, width=width, fingers=1)
        design = replace(design, devices=devices)
    return design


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
            conductance = 0.0
            # beyond the swept body bias a device is taken as off
            if level <= table.vsb[-1] and vdd - level > 0:
                conductance += table.point(NL, 0.15, table.vds[0], level,
                                           vgs=min(vdd - level, table.vgs[-1])).gds_per_um
            if vdd - level <= table.vsb[-1] and level > 0:
                conductance += 2 * table.point(PL, 0.35, table.vds[0], vdd - level,
                                               vgs=min(level, table.vgs[-1])).gds_per_um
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


def add_switches(design, tables, spec, switch, mismatch):
    """Transmission gates of the phase network and the presets.

    The output presets carry the source-sink mismatch current while the
    common-mode loop is open, so they are sized for PRESET_ERROR at vocm;
    the cmc preset must settle the whole cmc node within CMC_PRESET_TAU."""
    devices = dict(design.devices)
    devices["switch_n"], devices["switch_p"] = gate_pair(switch)
    vocm = [spec.input_range.vocm_v]
    short = gate_width(tables, spec, vocm, lambda corner: PRESET_ERROR / mismatch)
    devices["short_n"], devices["short_p"] = gate_pair(short)
    cmc_node = 2 * design.cc + design.ccm + 2 * design.cr + CMC_GATE_ESTIMATE
    levels = [lambda vdd: CMC_LEVEL_FRACTION * vdd]
    preset = gate_width(tables, spec, levels, lambda corner: CMC_PRESET_TAU / cmc_node)
    devices["preset_n"], devices["preset_p"] = gate_pair(preset)
    devices["dummy_n"], devices["dummy_p"] = gate_pair(preset / 2)
    return replace(design, devices=devices)


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
CASCODE_LENGTH = 0.5
ROWS = (
    # name            figure                 bound
    ("gain",              "gain_db",             "min"),
    ("ugf",               "ugf_hz",              "min"),
    ("pm",                "pm_deg",              "min"),
    ("cmfb_pm",           "cmfb_pm_deg",         "min"),
    ("settle",            "settle_s",            "max"),
    ("settle_input_step", "settle_input_step_s", "max"),
    ("idd",               "idd_a",               "max"),
    ("idd_off",           "idd_off_a",           "max"),
)


@dataclass
class Result:
    design: Design
    targets: Targets
    predictions: dict
    tail_halved: dict
    without_ccm: dict
    switch_width: float
    sizing_corner: str


def sizing_corner(spec):
    """The corner with the lowest supply, where headroom and speed bind."""
    return min(spec.corners, key=lambda corner: (corner.vdd, -corner.temp))


def _short(value, target, bound):
    """A figure short of its target; a figure that is not a number is short."""
    return not (value >= target) if bound == "min" else not (value <= target)


def _meets(values, targets, names):
    checks = {
        "ugf":     [("ugf_hz", "min")],
        "pm":      [("pm_deg", "min")],
        "settle":  [("settle_s", "max"), ("settle_input_step_s", "max")],
        "gain":    [("gain_db", "min")],
        "cmfb_pm": [("cmfb_pm_deg", "min")],
    }
    for name in names:
        for key, bound in checks[name]:
            if _short(values[key], getattr(targets, key), bound):
                return False
    return True


def _at_corners(design, tables, spec, ccm=None):
    return {name: figures(design, table, spec, ccm) for name, table in tables.items()}


def worst_corner(predictions, key, bound):
    """Name and figures of the worst corner: the least for a minimum, the
    greatest for a maximum, and before either any corner whose figure is
    not a number."""
    for item in predictions.items():
        if math.isnan(item[1][key]):
            return item
    pick = min if bound == "min" else max
    return pick(predictions.items(), key=lambda item: item[1][key])


def _worst(predictions, key, bound):
    return worst_corner(predictions, key, bound)[1][key]


def size(spec, tables, crossing_tables=()):
    """Size the amplifier for every corner of `spec`.

    `tables` maps each spec corner name to its Tables; `crossing_tables`
    are extra corners (such as ss_cold) that only the switches are held to."""
    targets = Targets.from_spec(spec)
    missing = [corner.name for corner in spec.corners if corner.name not in tables]
    if missing:
        raise ValueError(f"no gm/ID table for corner(s) {', '.join(missing)}")
    tables = {corner.name: tables[corner.name] for corner in spec.corners}
    reference = tables[sizing_corner(spec).name]

    def candidate(tail, load_length, cascode_gm_id, cf):
        lengths = {"load": load_length, "cascode": CASCODE_LENGTH}
        try:
            raw = draft(tail, lengths, cascode_gm_id, cf, 0.0, reference, spec)
        except LookupRangeError as error:
            raise Infeasible("headroom", None, f"no bias point at the sizing corner ({error})")
        return snap_design(raw)

    def evaluate(design, ccm=None):
        try:
            return _at_corners(design, tables, spec, ccm)
        except LookupRangeError as error:
            raise Infeasible("headroom", None, f"a device leaves the swept range ({error})")

    noise_limit = _noise_limit(spec)
    cf = _first_cf(candidate, evaluate, noise_limit)
    first = candidate(TAIL_START * 2, LOAD_LENGTHS[0], CASCODE_GM_IDS[0], cf)
    _check_bias(first, evaluate(first), spec)

    def search(cf):
        # shortest load length that meets every speed and gain target
        failures, best_gain = [], -math.inf
        for load_length in LOAD_LENGTHS:
            outcome, gain = _search_tail(candidate, evaluate, targets, load_length, cf, spec)
            if isinstance(outcome, Design):
                return outcome
            best_gain = max(best_gain, gain)
            failures.append((outcome, gain))

        # the gain is to blame only where no length reaches it at any speed;
        # where one does, what stops it there is named instead
        if best_gain == -math.inf:
            raise failures[0][0]
        if best_gain >= targets.gain_db:
            others = [failure for failure, _ in failures if failure.name != "dc_gain"]
            if others:
                raise others[0]
            raise Infeasible("phase_margin", None,
                             f"the gain target is reached only where the loop phase margin "
                             f"is under {targets.pm_deg:.1f} deg")
        raise Infeasible("dc_gain", best_gain,
                         f"{best_gain:.1f} dB at the longest allowed length, "
                         f"{targets.gain_db:.1f} dB needed")

    # Cs and Cf grow until the noise of one CDS sample meets its row; a
    # stretch row, so a miss at the largest Cf is reported, not raised
    while True:
        design = search(cf)
        noise = _worst(evaluate(design), "noise_v", "max")
        if noise_limit is None or noise <= noise_limit or cf + CF_STEP > CF_LIMIT + 1e-18:
            break
        cf += CF_STEP

    try:
        design = balance(design, reference, spec)
    except LookupRangeError as error:
        raise Infeasible("headroom", None, f"no bias point at the sizing corner ({error})")

    # common-mode compensation from the worse clock phase; the margin rises
    # with Ccm, so the least passing number of steps is found by bisection
    def cmfb_margin(steps):
        return _worst(evaluate(design, steps * CCM_STEP), "cmfb_pm_deg", "min")

    most = int(round(CCM_LIMIT / CCM_STEP))
    if cmfb_margin(0) >= targets.cmfb_pm_deg:
        steps = 0
    else:
        best_margin = cmfb_margin(most)
        if _short(best_margin, targets.cmfb_pm_deg, "min"):
            raise Infeasible("cmfb_margin", best_margin,
                             f"{best_margin:.1f} deg with Ccm up to {CCM_LIMIT * 1e12:.1f} pF, "
                             f"{targets.cmfb_pm_deg:.1f} deg needed")
        low, high = 0, most
        while high - low > 1:
            middle = (low + high) // 2
            if cmfb_margin(middle) >= targets.cmfb_pm_deg:
                high = middle
            else:
                low = middle
        steps = high
    design = replace(design, ccm=round(steps * CCM_STEP, 18))

    predictions = evaluate(design)
    taus = {name: 1.0 / (2 * math.pi * values["loop_ugf_hz"]) for name, values in predictions.items()}
    every_table = list(tables.values()) + list(crossing_tables)
    switch = switch_width(every_table, spec, design.cs, taus, taus[sizing_corner(spec).name])
    design = add_switches(design, every_table, spec, switch, MISMATCH_SHARE * design.branch)
    return Result(design=design, targets=targets, predictions=predictions,
                  tail_halved=evaluate(tail_halved(design)),
                  without_ccm=evaluate(design, 0.0),
                  switch_width=switch, sizing_corner=sizing_corner(spec).name)


def _noise_limit(spec):
    try:
        return spec.row("noise")[1] * 1e-6
    except SpecError:
        return None


def _first_cf(candidate, evaluate, noise_limit):
    """Least Cf whose noise, on a first draft, meets the noise row."""
    if noise_limit is None:
        return CF_START
    cf = CF_MIN
    while cf + CF_STEP <= CF_LIMIT + 1e-18:
        draft_design = candidate(TAIL_START * 2, LOAD_LENGTHS[0], CASCODE_GM_IDS[0], cf)
        if _worst(evaluate(draft_design), "noise_v", "max") <= noise_limit:
            return cf
        cf += CF_STEP
    return cf


def _search_tail(candidate, evaluate, targets, load_length, cf, spec):
    """Least tail current that meets UGF, phase margin, gain and settling at
    one load length; otherwise the Infeasible that names what failed first.
    Also returns the best gain of any design that met the UGF target."""
    best_ugf, best_gain = 0.0, -math.inf
    ugf_met = pm_met = gain_met = False
    blocked, fitted = None, False
    tail = TAIL_START
    while True:
        if candidate(tail, load_length, CASCODE_GM_IDS[0], cf).supply_current() > targets.idd_a:
            break
        for cascode_gm_id in CASCODE_GM_IDS:
            design = candidate(tail, load_length, cascode_gm_id, cf)
            predictions = evaluate(design)
            # a cascode bias that leaves no headroom is never chosen
            problem = _bias_problem(predictions, spec)
            if problem:
                blocked = problem
                continue
            fitted = True
            worst = {key: _worst(predictions, key, bound) for key, bound in (
                ("ugf_hz", "min"), ("pm_deg", "min"), ("gain_db", "min"),
                ("settle_s", "max"), ("settle_input_step_s", "max"))}
            best_ugf = max(best_ugf, worst["ugf_hz"])
            if not _meets(worst, targets, ("ugf",)):
                continue
            ugf_met = True
            best_gain = max(best_gain, worst["gain_db"])
            if not _meets(worst, targets, ("pm",)):
                continue
            pm_met = True
            if not _meets(worst, targets, ("gain",)):
                continue
            gain_met = True
            if _meets(worst, targets, ("settle",)):
                return design, best_gain
        tail *= TAIL_STEP

    budget = f"{targets.idd_a * 1e6:.0f} uA"
    if not fitted and blocked:
        failure = blocked
    elif not ugf_met:
        failure = Infeasible("current_budget", best_ugf,
                             f"UGF reaches {best_ugf / 1e6:.1f} MHz within {budget}, "
                             f"{targets.ugf_hz / 1e6:.1f} MHz needed")
    elif not pm_met:
        failure = Infeasible("phase_margin", None,
                             f"no cascode bias keeps the loop phase margin above "
                             f"{targets.pm_deg:.1f} deg at the needed crossover")
    elif not gain_met:
        failure = Infeasible("dc_gain", best_gain,
                             f"{best_gain:.1f} dB at L = {load_length} um with the phase margin "
                             f"met, {targets.gain_db:.1f} dB needed")
    else:
        failure = Infeasible("settling", None,
                             f"slewing and linear settling exceed {targets.settle_s * 1e9:.1f} ns "
                             f"within {budget}")
    return failure, best_gain


def _check_bias(design, predictions, spec):
    """Input range and headroom at every corner, before any speed target."""
    problem = _bias_problem(predictions, spec)
    if problem:
        raise problem


def _bias_problem(predictions, spec):
    """The Infeasible that a design's bias would raise, or None."""
    swing = max(spec.step_v, spec.closed_loop_gain * spec.input_range.pixel_difference_max_v) / 2
    for name, values in predictions.items():
        saturation = values["saturation"]
        if min(saturation["mt"], saturation["m1"]) < SATURATION_MARGIN:
            return Infeasible("input_range", spec.input_range.vcmi_v,
                              f"vcmi = {spec.input_range.vcmi_v:g} V leaves the tail or the pair "
                              f"with {min(saturation['mt'], saturation['m1']) * 1e3:.0f} mV "
                              f"above saturation at corner {name}")
        room = min(saturation["m5"], saturation["m7"]) - swing
        others = min(saturation[name] for name in ("m3", "m9", "mct", "mr", "mbt"))
        if room < SATURATION_MARGIN or others < SATURATION_MARGIN:
            return Infeasible("headroom", values["voltages"]["vdd"],
                              f"a swing of {swing:g} V a side leaves "
                              f"{min(room, others) * 1e3:.0f} mV of saturation margin at "
                              f"corner {name}")
    return None
