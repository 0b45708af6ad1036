# ===========================================================================
# figures.py
# Small-signal figures at one corner
# ===========================================================================
import cmath
import math
from dataclasses import replace

from jiago.topologies.folded_cascode.bias import operating_point
from jiago.topologies.folded_cascode.design import (BOLTZMANN, EPSILON, GAMMA, JUNCTION_F_PER_UM,
                                                     N, NON_OVERLAP_S, OVERLAP_F_PER_UM, P,
                                                     PHI1_S, SATURATION_MARGIN,
                                                     WAKE_SETTLE, corner_of)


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

    # wake from the rise of en, with the assists on
    wake = wake_time(design, bias, per, c_bp, c_gate, ccm)
    slot = wake + PHI1_S + NON_OVERLAP_S + settle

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
        "wake_s": wake, "t_wake_s": slot,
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


def wake_time(design, bias, per, c_bp, c_gate, ccm):
    """Time from the rise of en until bp and the preset pair vbcm and cmc
    sit within WAKE_SETTLE of their levels.

    The reference charges the gates on ibias, the bpr mirror then charges
    the PMOS gates on bpr, the vbcm assist's among them, and bp and vbcm
    follow. bp starts at vdd and vbcm at vss, each slewed by its diode
    current and that of its assist, wake_ratio times larger. The cmc preset
    joins cmc to vbcm, so the whole cmc node is charged with vbcm. Slews of
    a chain add up, and the slowest settling of the chain is added once.
    A gate swung up from off holds about GATE_SLEW_SHARE of the charge that
    its strong-inversion cgg would give, which the slews take into account."""
    ratio = 1 + design.wake_ratio
    voltages, currents = bias.voltages, bias.currents
    settle = math.log(1 / WAKE_SETTLE)
    width = {name: part.width for name, part in design.devices.items()}

    def node(reference, gates, swing, current):
        point = bias.points[reference]
        capacitance = sum(width[name] for name in gates) * (point.cgg_per_um + OVERLAP_F_PER_UM)
        gm = point.gm_per_um * width[reference]
        return GATE_SLEW_SHARE * capacitance * swing / current, capacitance / gm * settle

    bn_slew, bn_settle = node("mb0", BN_GATES, voltages["bn"], currents["reference"])
    bpr_slew, bpr_settle = node("mpb0", BPR_GATES, voltages["vdd"] - voltages["bpr"],
                                currents["pref"])

    c_bp_node = c_bp + design.wake_ratio * per("md", "cgg_per_um")
    gm_bp = ratio * per("md", "gm_per_um")
    bp_slew = (GATE_SLEW_SHARE * c_bp_node * (voltages["vdd"] - voltages["bp"])
               / (ratio * currents["md"]))
    bp_settle = c_bp_node / gm_bp * settle

    diode_gate = per("mbcm", "cgg_per_um")
    c_vbcm_node = (ccm + 2 * design.cc + 2 * design.cr + c_gate + per("mca", "cgg_per_um")
                   + ratio * diode_gate)
    gm_vbcm = ratio * per("mbcm", "gm_per_um")
    vbcm_slew = c_vbcm_node * voltages["vbcm"] / (ratio * currents["vbcm"])
    vbcm_settle = c_vbcm_node / gm_vbcm * settle

    bp_chain = bn_slew + bp_slew + max(bn_settle, bp_settle)
    vbcm_chain = bn_slew + bpr_slew + vbcm_slew + max(bn_settle, bpr_settle, vbcm_settle)
    return max(bp_chain, vbcm_chain)


# Gates on the two reference nodes while the assists run
BN_GATES = ("mb0", "m9", "m10", "mbn1", "mbn2", "mct", "mwa")
BPR_GATES = ("mpb0", "mpb1", "mpb2", "mpb3", "mpva")
GATE_SLEW_SHARE = 0.5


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
