# ===========================================================================
# post.py
# Figures of the signoff benches from their run folders
# ===========================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from jiago import measure
from jiago.measure import MeasureError
from jiago.spice.run import failure_indices

STATIC_LIMIT_MV = 10.0
PIN_MARGIN_V    = 0.1
NANOSECOND      = 1e-9
ECHOED          = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
class StaticOff(MeasureError):
    pass


# The circuit did not do what the bench measures: its figure is left out, so
# that the row fails on the circuit, and the run itself stands.
CIRCUIT_FAULTS = (measure.NotSettled, measure.Unstable, StaticOff)


class Missed:
    def __init__(self, reason):
        self.reason = reason


def settling_ns(*arguments):
    """Settling time in ns, or Missed where the signal does not settle."""
    try:
        return measure.settling_time(*arguments) / NANOSECOND
    except CIRCUIT_FAULTS as fault:
        return Missed(str(fault))


class Run:
    """The files that one run of a bench deck left in its folder."""

    def __init__(self, folder, log_name="run.log"):
        self.folder = Path(folder)
        log = self.folder / log_name
        self.log_name = log_name
        if not log.is_file():
            raise MeasureError(f"{log}: file not found")
        self.log = log.read_text(errors="replace")
        lines = self.log.splitlines()
        if failures := [lines[index].strip() for index in failure_indices(lines)]:
            if any("transient op started" in line.lower() for line in failures):
                raise MeasureError(f"{log}: an operating point converged only by ngspice's "
                                   "transient fallback, so a node has no DC level")
            raise MeasureError(f"{log}: the run failed or is untrusted: {failures[0]}")
        self.echoed = {}
        for line in self.log.splitlines():
            match = ECHOED.match(line)
            if match:
                self.echoed[match[1]] = match[2]

    def value(self, name):
        if name not in self.echoed:
            raise MeasureError(f"{self.folder / self.log_name}: no line '{name} = number'")
        try:
            number = float(self.echoed[name])
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise MeasureError(f"{self.folder / self.log_name}: {name} = {self.echoed[name]} "
                               "is not a number")
        return number

    def transient(self, stem, count):
        return measure.read_wrdata(self.folder / f"{stem}.txt", count)

    def ac(self, stem, count):
        return measure.read_wrdata(self.folder / f"{stem}.txt", count, complex_values=True)


def static_state(run, suffix="", preset=False):
    """The preset pin must be as the state sets it, high in the preset state
    and low in the others, and the static operating point within 10 mV of
    its intended outputs. In the preset state the outputs sit at the preset
    level by design, so only their difference is held."""
    pin = run.value(f"preset{suffix}")
    if preset:
        supply = run.value(f"supply_v{suffix}")
        if pin < supply - PIN_MARGIN_V:
            raise MeasureError(f"preset{suffix} = {pin:.4g} V is not high on a {supply:.4g} V "
                               "supply, so the preset is not set")
    elif pin > PIN_MARGIN_V:
        raise MeasureError(f"preset{suffix} is not low, so the preset is not open")

    names = [f"out_diff_mv{suffix}"]
    if not preset:
        names.insert(0, f"out_cm_err_mv{suffix}")
    for name in names:
        value = run.value(name)
        if abs(value) > STATIC_LIMIT_MV:
            raise StaticOff(f"{name} = {value:.4g}, more than {STATIC_LIMIT_MV:g} mV off")


# ---------------------------------------------------------------------------
# Small-signal benches
# ---------------------------------------------------------------------------
def probe_runs(run, stem, count, reading, injected_at="fwd"):
    """Loop gain from the voltage and current runs of a probe, each written
    as count complex vectors; reading gives fwd, ret and i of one run."""
    runs = []
    for kind in ("voltage", "current"):
        frequency, vectors = run.ac(f"{stem}_{kind}", count)
        runs.append((frequency, reading(vectors)))
    (frequency, voltage), (other, current) = runs
    if frequency.shape != other.shape or np.any(frequency != other):
        raise MeasureError(f"{stem}: the two runs have different frequencies")
    return frequency, measure.return_ratio(voltage, current, injected_at)


def missed_all(names, fault):
    return {name: Missed(str(fault)) for name in names}


def ac_figures(run):
    try:
        static_state(run)
    except StaticOff as fault:
        return missed_all(("gain_db", "ugf_mhz"), fault)
    frequency, (gain,) = run.ac("ac", 1)
    return {"gain_db": 20 * math.log10(abs(gain[0])),
            "ugf_mhz": measure.unity_gain_frequency(frequency, gain) / 1e6}


def loop_figures(run):
    try:
        static_state(run)
        frequency, loop_gain = probe_runs(run, "loop", 6, measure.differential)
        margin, crossover = measure.phase_margin(frequency, loop_gain)
    except CIRCUIT_FAULTS as fault:
        return missed_all(("pm_deg", "ugf_mhz"), fault)
    return {"pm_deg": margin, "ugf_mhz": crossover / 1e6}


# States of the common-mode loop, and its cuts: the probe's vector count,
# reading and the side its current goes into
CM_STATES = ("preset", "phi1", "phi2")
CM_PHASES = ("phi1", "phi2")
CM_CUTS   = {"cmc": (3, measure.single_ended, "fwd"),
             "out": (6, measure.common_mode,  "ret")}


def cmloop_state(run, state):
    """Figures of one state at both cuts and at the lower of the two; the
    state has no figure of its own where either cut has none."""
    names = (f"pm_{state}_deg", f"ugf_{state}_mhz")
    cut_names = {cut: (f"pm_{state}_{cut}_deg", f"ugf_{state}_{cut}_mhz") for cut in CM_CUTS}
    try:
        static_state(run, f"_{state}", preset=state == "preset")
    except StaticOff as fault:
        return missed_all([name for pair in cut_names.values() for name in pair] + list(names),
                          fault)

    figures, margins, faults = {}, {}, []
    for cut, (count, reading, injected_at) in CM_CUTS.items():
        try:
            frequency, loop_gain = probe_runs(run, f"cmloop_{state}_{cut}", count, reading,
                                              injected_at)
            margin, crossover = measure.phase_margin(frequency, loop_gain)
        except CIRCUIT_FAULTS as fault:
            faults.append(f"{cut} cut: {fault}")
            figures |= missed_all(cut_names[cut], fault)
            continue
        margins[cut] = margin
        figures |= dict(zip(cut_names[cut], (margin, crossover / 1e6)))
    if faults:
        return figures | missed_all(names, "; ".join(faults))

    lower, margin = measure.worst_of_phases(margins)
    return figures | dict(zip(names, (margin, figures[cut_names[lower][1]])))


def cmloop_figures(run):
    """Common-mode margins of the preset, phi1 and phi2 states; pm_deg is
    the worst of phi1 and phi2, pm_preset_deg the preset state's own."""
    figures = {}
    for state in CM_STATES:
        figures |= cmloop_state(run, state)

    margins = {phase: figures[f"pm_{phase}_deg"] for phase in CM_PHASES}
    if missing := [f"{phase}: {margin.reason}" for phase, margin in margins.items()
                   if isinstance(margin, Missed)]:
        return figures | missed_all(("pm_deg", "ugf_mhz"), "; ".join(missing))
    worst, margin = measure.worst_of_phases(margins)
    return figures | {"pm_deg": margin, "ugf_mhz": figures[f"ugf_{worst}_mhz"]}


# ---------------------------------------------------------------------------
# Transient benches
# ---------------------------------------------------------------------------
def amplify_phase(run, stem):
    time, (outp, outn, vocm) = run.transient(stem, 3)
    return time, outp - outn, 0.5 * (outp + outn) - vocm, (
        run.value("phase_start_ns") * NANOSECOND, run.value("phase_end_ns") * NANOSECOND)


def settled_window(edge, end):
    return end - measure.SETTLED_FRACTION * (end - edge), end


def step_figures(run):
    time, difference, common, (edge, end) = amplify_phase(run, "step")
    ideal = run.value("ideal_diff_v")
    settled = measure.settled_value(time, difference, *settled_window(edge, end))
    figures = {"gain_err_pct": measure.final_error_pct(settled, ideal),
               "vocm_err_mv": abs(float(np.interp(end, time, common))) * 1e3}
    figures["settle_ns"] = settling_ns(time, difference, edge, end, settled, settled)
    return figures


def bigstep_figures(run):
    time, reference, _, (edge, end) = amplify_phase(run, "bigstep_reference")
    ideal = run.value("input_ratio") * measure.settled_value(
        time, reference, *settled_window(edge, end))
    time, difference, _, _ = amplify_phase(run, "bigstep")
    settled = measure.settled_value(time, difference, *settled_window(edge, end))
    figures = {"final_err_pct": measure.final_error_pct(settled, ideal),
               "slew_vus": measure.slew_rate(time, difference, edge, end) / 1e6}
    figures["settle_ns"] = settling_ns(time, difference, edge, end, ideal, ideal)
    return figures


def time_integral(time, value, start, end):
    """Integral of a sampled waveform between two times, trapezoidal on the
    samples with the ends interpolated."""
    if not start < end:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s ends before it starts")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} s to {end:.4g} s is outside the run, "
                           f"{time[0]:.4g} s to {time[-1]:.4g} s")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def supply_energy_pj(time, supply, current, start, end):
    """Energy drawn from the supply between two times, in pJ; ngspice gives
    the current into the source's positive pin, so a drawn current is
    negative."""
    return time_integral(time, -supply * current, start, end) * 1e12


def release_time(time, preset):
    """Time where the preset net first falls through half of its highest value."""
    high = float(np.max(preset))
    falls = np.flatnonzero((preset[:-1] >= 0.5 * high) & (preset[1:] < 0.5 * high))
    if high <= 0 or falls.size == 0:
        raise MeasureError("wake: the preset never falls, so there is no release")
    k = falls[0]
    return float(time[k] + (0.5 * high - preset[k]) / (preset[k + 1] - preset[k])
                 * (time[k + 1] - time[k]))


def wake_figures(run):
    time, (outp, outn, vocm, vcmi, inputs, cmc, _, tail, preset, supply, current) = \
        run.transient("wake", 11)
    difference, common = outp - outn, 0.5 * (outp + outn) - vocm
    edge, end = (run.value(name) * NANOSECOND for name in ("phase_start_ns", "phase_end_ns"))
    reference_start, reference_end = (run.value(name) * NANOSECOND
                                      for name in ("reference_start_ns", "reference_end_ns"))
    reference = measure.settled_value(time, difference, *settled_window(reference_start,
                                                                        reference_end))
    settle = settling_ns(time, difference, edge, end, reference, run.value("ideal_diff_v"))
    en_rise = run.value("en_rise_ns")
    if isinstance(settle, Missed):
        t_wake = energy = settle
    else:
        t_wake = edge / NANOSECOND + settle - en_rise
        energy = supply_energy_pj(time, supply, current, en_rise * NANOSECOND,
                                  (en_rise + t_wake) * NANOSECOND)

    # Levels at the latch clear
    release = release_time(time, preset)

    def at_release(value):
        return float(np.interp(release, time, value))

    if not time[0] <= reference_end <= time[-1]:
        raise MeasureError(f"wake: data cover {time[0]:.6g} to {time[-1]:.6g} s, not the end "
                           f"of the reference phase at {reference_end:.6g} s")
    balance = float(np.interp(reference_end, time, cmc))

    # supply current of the settled amplifier, over the reference phase's
    # settled window; the reference is fed from vdd, so i(vdd) counts it
    start, stop = settled_window(reference_start, reference_end)
    settled = time_integral(time, -current, start, stop) / (stop - start)
    return {"t_wake_ns":   t_wake,
            "energy_pj":   energy,
            "idd_settled_ua": settled * 1e6,
            "energy_pj":   energy,
            "release_ns":  release / NANOSECOND - en_rise,
            "cmc_v":       at_release(cmc),
            "cmc_err_mv":  abs(at_release(cmc) - balance) * 1e3,
            "vocm_err_mv": abs(at_release(common)) * 1e3,
            "vcmi_err_mv": abs(at_release(inputs - vcmi)) * 1e3,
            "tail_vds_v":  at_release(tail)}


def op_figures(run):
    """The deck measures the currents itself; the run only has to be sound."""
    return {}


# ---------------------------------------------------------------------------
# Mismatch bench
# ---------------------------------------------------------------------------
CMRR_HZ = 1e3
PSRR_HZ = 960e3
# With nominal devices the circuit is symmetric and a common-mode or supply
# stimulus reaches the differential output only as rounding residue, about
# 1e-13 of the differential gain (258 dB) in the tt run. Such a ratio is not
# a measured property of the circuit and moves with the solver's tolerances,
# so above this ceiling the figure is reported as Missed, not as a number
# that would read as a pass. Mismatch samples sit far below it, and a sample
# that reached it would fail its row rather than pass on a rounding residue.
REJECTION_CEILING_DB = 160.0


def gain_at(frequency, gain, hertz, stem):
    """The complex gain of a run at one of its frequencies."""
    found = np.flatnonzero(np.isclose(frequency, hertz, rtol=1e-9, atol=0))
    if found.size != 1:
        raise MeasureError(f"{stem}: no single point at {hertz:g} Hz")
    value = complex(gain[found[0]])
    if value == 0:
        raise MeasureError(f"{stem}: the gain at {hertz:g} Hz is zero, so no ratio is defined")
    return value


def rejection_db(wanted, unwanted, name):
    """20 log10 of |wanted| / |unwanted|, both nonzero; Missed above the ceiling."""
    ratio_db = 20 * math.log10(abs(wanted) / abs(unwanted))
    if ratio_db > REJECTION_CEILING_DB:
        return Missed(f"{name} {ratio_db:.0f} dB is above {REJECTION_CEILING_DB:g} dB: the "
                      "path to the differential output is at the rounding floor, as with "
                      "nominal devices")
    return ratio_db


def mc_figures(run):
    names = ("offset_mv", "cmrr_db", "psrr_db")
    try:
        static_state(run)
    except StaticOff as fault:
        return missed_all(names, fault)

    def at(stimulus, hertz):
        """The gain to the differential output from one run's stimulus."""
        frequency, (gain,) = run.ac(f"mc_{stimulus}", 1)
        return gain_at(frequency, gain, hertz, f"mc_{stimulus}")

    return {"offset_mv": run.value("servo_offset_mv"),
            "cmrr_db": rejection_db(at("dm", CMRR_HZ), at("cm", CMRR_HZ), "cmrr_db"),
            "psrr_db": rejection_db(at("dm", PSRR_HZ), at("vdd", PSRR_HZ), "psrr_db")}


# ---------------------------------------------------------------------------
# Swing bench
# ---------------------------------------------------------------------------
def swing_figures(run):
    """Differential output span, peak to peak, of the linear region of the
    ramp of the swing bench, in V."""
    time, (outp, outn, vres, vsig) = run.transient("swing", 4)
    start, end = (run.value(name) * NANOSECOND for name in ("ramp_start_ns", "ramp_end_ns"))
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"swing: data cover {time[0]:.6g} to {time[-1]:.6g} s, not the "
                           f"ramp from {start:.6g} to {end:.6g} s")
    ramp = (time >= start) & (time <= end)
    # A working loop holds its slope within a few percent of the ideal; half
    # of it is far from that and from the near-zero slope of a clipped output.
    least_gain = 0.5 * run.value("ideal_slope")
    try:
        low, high = measure.linear_span(vres[ramp] - vsig[ramp], outp[ramp] - outn[ramp],
                                        least_gain=least_gain)
    except measure.NotLinear as fault:
        return {"vpp_diff": Missed(str(fault))}
    return {"vpp_diff": high - low}


# ---------------------------------------------------------------------------
# Noise bench
# ---------------------------------------------------------------------------
NOISE_BAND_HZ = (1e3, 10e9)
MICROVOLT     = 1e-6
# Each part of the noise figure and the state of the bench that gives it
NOISE_PARTS   = (("vn_sampled_uvrms", "phi1"), ("vn_amplify_uvrms", "phi2"))


def noise_part_uv(run, phase):
    """RMS differential output noise of one state of the noise bench, in uV."""
    path = run.folder / f"noise_{phase}.txt"
    frequency, (density,) = measure.read_wrdata(path, 1)
    try:
        return measure.rms_noise(frequency, density, *NOISE_BAND_HZ) / MICROVOLT
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def noise_figures(run):
    """Output noise of one CDS sample: the charge sampled in phi1 and the phi2
    noise, summed in power. A state more than 10 mV off gives no figure of
    its own part, nor of the sum."""
    figures, faults = {}, []
    for name, phase in NOISE_PARTS:
        try:
            static_state(run, f"_{phase}")
        except StaticOff as fault:
            faults.append(f"{phase}: {fault}")
            figures[name] = Missed(str(fault))
            continue
        figures[name] = noise_part_uv(run, phase)
    if faults:
        figures["vn_out_uvrms"] = Missed("; ".join(faults))
    else:
        figures["vn_out_uvrms"] = math.hypot(*(figures[name] for name, _ in NOISE_PARTS))
    return figures


FIGURES = {"op": op_figures, "ac": ac_figures, "loop": loop_figures, "cmloop": cmloop_figures,
           "step": step_figures, "bigstep": bigstep_figures, "wake": wake_figures,
           "mc": mc_figures,
           "swing": swing_figures,
           "noise": noise_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiago.post")
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print(f"post {arguments.bench}: no run folder (SIGNOFF_DIR is not set)", file=sys.stderr)
        return 2
    try:
        figures = FIGURES[arguments.bench](Run(arguments.folder))
    except MeasureError as error:
        print(f"post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, Missed):
            print(f"post {arguments.bench}: {name} not given, {value.reason}")
        else:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
