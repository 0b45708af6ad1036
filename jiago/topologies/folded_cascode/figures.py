# ===========================================================================
# figures.py
# Small-signal figures at one corner
# ===========================================================================
import cmath
import math
from dataclasses import replace

from jiago import mismatch
from jiago.topologies.folded_cascode.bias import operating_point
from jiago.topologies.folded_cascode.design import (BOLTZMANN, CM_ERROR_SIGMAS, EPSILON, GAMMA,
                                                     JUNCTION_F_PER_UM, NL, N, NON_OVERLAP_S,
                                                     OVERLAP_F_PER_UM, P, PHI1_S, PL,
                                                     WAKE_SETTLE, corner_of, gate_conductance)


# ---------------------------------------------------------------------------
# Figures at one corner
# ---------------------------------------------------------------------------
def _crossover(gain_of):
    """First frequency where the loop gain magnitude falls to one."""
    low, high = 1e3, 1e11
    if abs(gain_of(low)) < 1:
        return None
    for _ in range(60):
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


def figures(design, table, spec, ccm=None, loop_only=False):
    """Predicted figures of the design at the table's corner.

    With loop_only, only the bias, the gain, the differential loop, the
    settling and the supply current, which is all that the tail search
    reads; the common-mode states, the mismatch, the wake, the noise and
    the leakage are left out."""
    bias = operating_point(design, table, spec)
    p = bias.points
    device = design.devices
    width = {name: device[name].width for name in device}
    tail = bias.currents["tail"]
    ccm = design.ccm if ccm is None else ccm
    temp_k = bias.corner["temp"] + 273.15

    def per(name, quantity):
        return getattr(p[name], quantity) * width[name]

    gm = {name: per(name, "gm_per_um") for name in ("m1", "mt", "m3", "m5", "m7", "m9", "mvb")}
    gds = {name: per(name, "gds_per_um") for name in ("m1", "mt", "m3", "m5", "m7", "m9")}
    gmb = {name: per(name, "gmbs_per_um") for name in ("m5", "m7")}
    ro = {name: 1.0 / value for name, value in gds.items()}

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

    # differential loop; the poles are written out, since the crossover
    # searches call these some hundred thousand times in one sizing
    def open_loop(frequency, dominant=1.0 / (2 * math.pi * rout * c_out)):
        return (gain * (1.0 / (1.0 + 1j * frequency / dominant))
                * (1.0 / (1.0 + 1j * frequency / fold_pole))
                * (1.0 / (1.0 + 1j * frequency / cascode_pole)))

    # The feedforward through Cf runs from the Cs/Cf node, not from the OTA
    # gate, so it is a zero of the closed-loop response and not of the loop
    # gain that the probe measures at the gate.
    def loop(frequency):
        return beta * open_loop(frequency)

    def loop_input_step(frequency,
                        dominant=1.0 / (2 * math.pi * rout * c_out_input_step)):
        return beta_input_step * open_loop(frequency, dominant)

    ugf = _crossover(open_loop) or 0.0
    loop_ugf, pm = _margin(loop)
    loop_ugf_input_step, pm_input_step = _margin(loop_input_step)
    # a full slew moves half the tail current into each side's load
    slew = tail / (2 * c_out)

    # settling of both steps, half of each step a side
    settle = _settling(spec.step_v / 2, loop_ugf, slew)
    settle_input_step = _settling(spec.step_v * spec.closed_loop_gain / 2,
                                  loop_ugf_input_step, tail / (2 * c_out_input_step))
    if loop_only:
        return {"corner": bias.corner["name"], "gain_db": 20 * math.log10(gain), "ugf_hz": ugf,
                "loop_ugf_hz": loop_ugf or 0.0, "pm_deg": pm, "settle_s": settle,
                "settle_input_step_s": settle_input_step, "idd_a": bias.currents["supply"],
                "saturation": bias.saturation, "voltages": bias.voltages}

    # common-mode loop in its three states
    c_gate = 2 * (per("m3", "cgg_per_um") + OVERLAP_F_PER_UM * width["m3"])
    loads = {"preset": c_load + design.cf + c_parasitic,
             "phi1": c_load + design.cf + design.cc + c_parasitic,
             "phi2": c_out + design.cr}
    common_mode = common_mode_states(design, table, bias, gm["m3"], rout, fold_pole, c_gate,
                                     loads, ccm)
    worst = worst_phase({phase: common_mode[phase] for phase in ("phi1", "phi2")})

    # output common-mode error: systematic, random and after the first phi2
    cm_sigma = cm_error_sigma(design, bias)
    first_phi2 = first_phi2_error(design, table, bias, cm_sigma)

    # wake from the rise of en to a settled preset
    wake = wake_time(design, bias, per, loads["preset"], common_mode["preset"])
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
        "cmfb_pm_preset_deg": common_mode["preset"]["pm_deg"],
        "cm_sigma_v": cm_sigma,
        "cm_worst_v": abs(bias.currents["cm_error"]) + CM_ERROR_SIGMAS * cm_sigma,
        "first_phi2_v": first_phi2,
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
        "fold_pole_hz": fold_pole, "cascode_pole_hz": cascode_pole,
        "saturation": bias.saturation, "voltages": bias.voltages,
    }


def common_mode_states(design, table, bias, gm_source, rout, fold_pole, c_gate, loads, ccm):
    """Crossover, margin and sense ratio of the common-mode loop in the
    preset, phi1 and phi2 states, for one side of the symmetric circuit.

    In the preset each output reaches cmc through its preset switch, whose
    resistance and half of the cmc node make a pole inside the loop. In
    phi1 and phi2 the outputs sense cmc through Cc, and Cr joins it in phi2."""
    vdd = bias.corner["vdd"]
    level = bias.voltages["preset"]
    resistance = 1.0 / (gate_conductance(table, level, vdd)
                        * design.devices["preset_n"].width) if "preset_n" in design.devices \
        else 0.0
    plates = 2 * design.cc
    switches = JUNCTION_F_PER_UM * sum(design.devices[name].width for name in SWITCHES_ON_CMC
                                       if name in design.devices)
    c_cmc = c_gate + plates + ccm + switches
    states = {}
    for state, sensed in (("preset", None), ("phi1", plates), ("phi2", plates + 2 * design.cr)):
        load = loads[state]

        def loop(frequency, sensed=sensed, load=load):
            s = 2j * math.pi * frequency
            if sensed is None:
                half = c_cmc / 2
                branch = s * half / (1 + s * resistance * half)
                output = 1.0 / (1.0 / rout + s * load + branch)
                sense = 1.0 / (1 + s * resistance * half)
            else:
                output = 1.0 / (1.0 / rout + s * load)
                sense = sensed / (sensed + c_cmc - plates)
            return gm_source * output * sense * (1.0 / (1.0 + 1j * frequency / fold_pole))

        crossover, margin = _margin(loop)
        states[state] = {"divider": abs(loop(1.0)) / (gm_source * rout),
                         "ugf_hz": crossover or 0.0, "pm_deg": margin,
                         "dc_gain_db": 20 * math.log10(abs(loop(1.0)))}
    states["preset"]["switch_ohm"] = resistance
    states["preset"]["cmc_f"] = c_cmc
    return states


# Switch junctions that load cmc: the preset switches and their dummies,
# and the Cr switches on cmc
SWITCHES_ON_CMC = ("preset_n", "preset_p", "dummy_n", "dummy_p", "cr_n", "cr_p")


def cm_error_sigma(design, bias):
    """Standard deviation of the output common-mode error cmc - vbias from
    the kit's mismatch, in V.

    The sources must carry what the sinks and the tail take, so the random
    currents of the sinks, of the tail's reference chain and of the sources
    themselves move the cmc that balances them by their sum over the
    sources' gm. vbias moves with its diode and its feed. The reference
    diode mb0 feeds both sides alike and cancels to first order."""
    points = bias.points
    currents = bias.currents

    def relative(name):
        part = design.devices[name]
        point = points[name]
        return mismatch.current_sigma(part.model, part.finger_width, part.length, part.fingers,
                                      point.gm_per_um / point.id_per_um)

    tail_chain = math.sqrt(sum(relative(name) ** 2 for name in TAIL_CHAIN))
    gm_sources = 2 * points["m3"].gm_per_um * design.devices["m3"].width
    needed = math.sqrt(2 * (currents["sink"] * relative("m9")) ** 2
                       + (currents["tail"] * tail_chain) ** 2
                       + 2 * (currents["branch"] * relative("m3")) ** 2) / gm_sources
    gm_diode = points["mvb"].gm_per_um * design.devices["mvb"].width
    vbias = currents["vbias"] * math.hypot(relative("mbvb"), relative("mvb")) / gm_diode
    return math.hypot(needed, vbias)


# Devices between the reference and the tail current
TAIL_CHAIN = ("mbn1", "mpb0", "mpb3", "mbt", "mt")


def first_phi2_error(design, table, bias, cm_sigma):
    """Output common-mode error at the end of the first phi2 after enable,
    in V: the part of the preset switches' charge that their dummies leave,
    over the capacitance that senses cmc, plus the share Cr / (Cc + Cr) of
    the static error that the first charge transfer brings."""
    vdd = bias.corner["vdd"]
    level = bias.voltages["preset"]
    charge = 0.0
    for name, model, overdrive in (("preset_n", NL, vdd - level), ("preset_p", PL, level)):
        if name not in design.devices:
            continue
        length = 0.15 if model == NL else 0.35
        point = table.point(model, length, table.vds[0], min(level if model == NL
                                                             else vdd - level, table.vsb[-1]),
                            vgs=min(overdrive, table.vgs[-1]))
        charge += point.cgg_per_um * design.devices[name].width * max(0.0, overdrive - point.vth)
    injected = 2 * INJECTION_RESIDUAL * charge / 2
    static = abs(bias.currents["cm_error"]) + CM_ERROR_SIGMAS * cm_sigma
    return (injected / (2 * design.cc + 2 * design.cr)
            + design.cr / (design.cc + design.cr) * static)


# The dummies take back the half of each preset switch's channel that an
# even split would leave on cmc; the split is uneven because the outputs
# are driven and cmc is not, so a tenth of that half is taken as left over.
INJECTION_RESIDUAL = 0.1


def wake_time(design, bias, per, c_side, preset):
    """Time from the rise of en until the outputs and cmc sit within
    WAKE_SETTLE of the preset level.

    The reference charges the gates on ibias, then the sinks pull both
    outputs and cmc down from vdd, where the power-down switch left cmc,
    to the preset level, and the preset loop settles at its crossover.
    A gate swung up from off holds about GATE_SLEW_SHARE of the charge that
    its strong-inversion cgg would give, which the slew takes into account."""
    voltages, currents = bias.voltages, bias.currents
    settle = math.log(1 / WAKE_SETTLE)
    width = {name: part.width for name, part in design.devices.items()}
    point = bias.points["mb0"]
    capacitance = sum(width[name] for name in BN_GATES) * (point.cgg_per_um + OVERLAP_F_PER_UM)
    bn_slew = GATE_SLEW_SHARE * capacitance * voltages["bn"] / currents["reference"]
    bn_settle = capacitance / (point.gm_per_um * width["mb0"]) * settle
    swing = voltages["vdd"] - voltages["preset"]
    node = 2 * c_side + preset["cmc_f"]
    out_slew = node * swing / (2 * currents["sink"])
    preset_settle = settle / (2 * math.pi * preset["ugf_hz"]) if preset["ugf_hz"] else math.inf
    return bn_slew + out_slew + max(bn_settle, preset_settle)


# Gates on the reference node while the block wakes
BN_GATES = ("mb0", "m9", "m10", "mbn1", "mbn2", "mbvb")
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
