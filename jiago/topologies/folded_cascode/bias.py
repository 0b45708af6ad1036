# ===========================================================================
# bias.py
# Operating point solved from the bias network
# ===========================================================================
import math
import weakref
from dataclasses import dataclass, field, replace

from jiago.lookup import LookupRangeError
from jiago.topologies.folded_cascode.design import (BIAS_BRANCH, IBIAS, SOLVE_TOLERANCE, _clip,
                                                     corner_of)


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


# Devices whose sizes the bias network's solution depends on
SOLVED_DEVICES = ("mb0", "mbn1", "mpb0", "mbn2", "mbpc", "mpb1", "mbnc", "mbvb", "mvb", "mr", "mbt",
                  "mpb3", "m9", "m7", "mt", "m5", "m1", "m3")
SOLUTIONS_KEPT = 5_000

# solved networks and bias diodes of each table
_solutions = weakref.WeakKeyDictionary()


def operating_point(design, table, spec):
    """Node voltages, branch currents and device operating points at one
    corner, solved from the bias network: every mirror takes the gate
    voltage of its diode and its own VDS and VSB.

    The search asks for the same network many times, with only the
    switches or the capacitors changed, so each solution is kept and handed
    out as a copy."""
    corner = corner_of(table, spec)
    vocm = spec.input_range.vocm_v(corner["vdd"])
    vcmi = spec.input_range.vcmi_v
    key = ("network", tuple(corner.items()), vocm, vcmi,
           tuple(design.devices.get(name) for name in SOLVED_DEVICES))
    solutions = _solutions.setdefault(table, {})
    solved = _kept(solutions, key,
                   lambda: _solve(design.devices, table, corner, vocm, vcmi, solutions))
    return Bias(corner=dict(solved.corner), points=dict(solved.points),
                voltages=dict(solved.voltages), saturation=dict(solved.saturation),
                currents=dict(solved.currents))


def _kept(solutions, key, solve):
    """What `solve` gives, once for each key of a table's solutions."""
    found = solutions.get(key)
    if found is None:
        found = solve()
        if len(solutions) >= SOLUTIONS_KEPT:
            solutions.clear()
        solutions[key] = found
    return found


def _solve(device, table, corner, vocm, vcmi, solutions):
    vdd = corner["vdd"]
    low, high = table.vds[0], table.vds[-1]
    vsb_high = table.vsb[-1]

    # the clips are written out, since the solves below call these closures
    # tens of thousands of times in one sizing
    def at(name, current, vds, vsb=0.0):
        part = device[name]
        return table.point(part.model, part.length, min(max(vds, low), high),
                           min(max(vsb, 0.0), vsb_high), id_per_um=current / part.width)

    def driven(name, vgs, vds, vsb=0.0):
        """Current of a device at a given gate voltage."""
        part = device[name]
        return part.width * table.density(part.model, part.length, min(max(vds, low), high),
                                          min(max(vsb, 0.0), vsb_high), vgs)

    def gate(name, current, vds, vsb=0.0):
        """Gate voltage of a device at a given current."""
        part = device[name]
        return table.gate(part.model, part.length, min(max(vds, low), high),
                          min(max(vsb, 0.0), vsb_high), current / part.width)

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

    # The bias diodes recur across candidates that differ only in the
    # amplifier, so each is kept by the devices and voltages it depends on.
    def kept_diode_fed(mirror, diode, gate_voltage):
        key = ("fed", device[mirror], device[diode], gate_voltage, type(gate_voltage), vdd)
        return _kept(solutions, key, lambda: diode_fed(mirror, diode, gate_voltage))

    # reference and the diodes it feeds
    b0 = _kept(solutions, ("reference", device["mb0"]),
               lambda: _diode_point(table, device["mb0"], IBIAS))
    bn = b0.vgs
    i_pref, pref = kept_diode_fed("mbn1", "mpb0", bn)
    i_bpc, bpc = kept_diode_fed("mbn2", "mbpc", bn)
    i_bnc, bnc = kept_diode_fed("mpb1", "mbnc", pref.vgs)
    i_vbias, vbias_point = kept_diode_fed("mbvb", "mvb", bn)
    vbias = vdd - vbias_point.vgs

    # tail replica: mr holds the drain of mbt at the tail's VDS
    def replica():
        i_replica, rt, bt = BIAS_BRANCH, 0.25, 0.6
        for _ in range(10):
            rt = vcmi - gate("mr", i_replica, bt - rt, rt)
            last, bt = bt, gate("mbt", i_replica, rt)
            i_replica = driven("mpb3", pref.vgs, vdd - bt)
            if abs(bt - last) < SOLVE_TOLERANCE:
                break
        return i_replica, rt, bt

    i_replica, rt, bt = _kept(solutions, ("replica", device["mr"], device["mbt"], device["mpb3"],
                                          pref.vgs, type(pref.vgs), vcmi, vdd), replica)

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

    # cmc is the gate voltage at which the sources carry what the tail and
    # the sinks take; the switched loop holds the output common mode at
    # vocm + cmc - vbias, so that difference is the error
    cmc = bp
    p7 = at("m7", i_sink, vocm - vds9, vds9)

    # the preset ties the outputs to cmc, with the OTA inputs at vcmi
    preset_level = cmc
    vds7_preset = preset_level - vds9

    points = {
        "m1": p1,
        "mt": at("mt", i_tail, vtail),
        "m3": p3,
        "m5": p5,
        "m7": p7,
        "m9": at("m9", i_sink, vds9),
        "mb0": b0, "mpb0": pref, "mbnc": bnc, "mbpc": bpc, "mvb": vbias_point,
        "mbvb": at("mbvb", i_vbias, vdd - vbias_point.vgs),
        "mbn1": at("mbn1", i_pref, vdd - pref.vgs),
        "mpb3": at("mpb3", i_replica, vdd - bt),
        "mbt": at("mbt", i_replica, rt),
    }
    voltages = {"vdd": vdd, "vocm": vocm, "vcmi": vcmi, "tail": vtail, "fold": vdd - vsd3,
                "bn": bn, "bnc": bnc.vgs, "bpc": vdd - bpc.vgs, "bpr": vdd - pref.vgs,
                "bt": bt, "rt": rt, "vbias": vbias, "cmc": cmc, "preset": preset_level,
                "vds9": vds9, "vsd3": vsd3}
    vds = {"m1": vdd - vsd3 - vtail, "mt": vtail, "m3": vsd3, "m5": vdd - vsd3 - vocm,
           "m7": vocm - vds9, "m9": vds9, "mr": bt - rt, "mbt": rt,
           "m7_preset": vds7_preset, "m5_preset": vdd - vsd3 - preset_level}
    vdsat = {name: points[name].vdsat for name in ("m1", "mt", "m3", "m5", "m7", "m9")}
    vdsat["mr"] = at("mr", i_replica, bt - rt, rt).vdsat
    vdsat["mbt"] = at("mbt", i_replica, rt).vdsat
    vdsat["m7_preset"] = at("m7", i_sink, vds7_preset, vds9).vdsat
    vdsat["m5_preset"] = at("m5", i_sink, vdd - vsd3 - preset_level, vsd3).vdsat
    saturation = {name: vds[name] - vdsat[name] for name in vds}
    currents = {"tail": i_tail, "branch": i_branch, "sink": i_sink,
                "replica": i_replica, "reference": IBIAS, "vbias": i_vbias,
                "pref": i_pref,
                "bias": i_pref + i_bpc + i_bnc + i_vbias + i_replica,
                "cm_error": cmc - vbias}
    currents["supply"] = 2 * i_branch + currents["bias"] + IBIAS
    return Bias(corner=corner, points=points, voltages=voltages, saturation=saturation,
                currents=currents)


def balance(design, tables, spec, feed=None):
    """The vbias diode finger count whose systematic error cmc - vbias is
    least at the worst corner, for a feed of `feed` reference copies (the
    design's own by default). The diode keeps the sources' finger and the
    feed the reference's, so only counts change."""
    design = with_feed(design, tables, spec, design.vbias_feed if feed is None else feed)
    unit = design.devices["m3"].finger_width
    tried = {}

    def worst(fingers):
        if fingers not in tried:
            devices = dict(design.devices)
            devices["mvb"] = replace(devices["mvb"], width=round(unit * fingers, 4),
                                     fingers=fingers)
            trial = replace(design, devices=devices)
            try:
                error = max(abs(operating_point(trial, table, spec).currents["cm_error"])
                            for table in tables.values())
            except LookupRangeError:
                error = math.inf
            tried[fingers] = (error, trial)
        return tried[fingers][0]

    fingers = design.devices["mvb"].fingers
    for _ in range(4 * fingers):
        step = min((step for step in (-1, 1) if fingers + step >= 1),
                   key=lambda step: worst(fingers + step))
        if worst(fingers + step) >= worst(fingers):
            break
        fingers += step
    if not math.isfinite(worst(fingers)):
        raise BalanceError(f"no vbias diode balances the sources with a feed of "
                           f"{design.vbias_feed}")
    return tried[fingers][1]


def with_feed(design, tables, spec, feed):
    """The design with a vbias feed of `feed` reference copies and a diode
    of the sources' finger at about their density, not yet balanced."""
    devices = dict(design.devices)
    devices["mbvb"] = replace(devices["mbvb"], fingers=feed,
                              width=round(design.devices["mb0"].finger_width * feed, 4))
    design = replace(design, devices=devices, vbias_feed=feed)
    table = next(iter(tables.values()))
    per_finger = (operating_point(design, table, spec).currents["branch"]
                  / design.devices["m3"].fingers)
    fingers = max(1, round(feed * IBIAS / per_finger))
    unit = design.devices["m3"].finger_width
    devices["mvb"] = replace(devices["mvb"], width=round(unit * fingers, 4), fingers=fingers)
    return replace(design, devices=devices)
