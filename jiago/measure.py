# ===========================================================================
# measure.py
# Figures from ngspice vectors for bench post-scripts
# ===========================================================================
from pathlib import Path

import numpy as np

INJECTION_TOLERANCE = 1e-6
SETTLED_FRACTION    = 0.2


class MeasureError(ValueError):
    pass


class Unstable(MeasureError):
    pass


class NotSettled(MeasureError):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read_wrdata(path, count, complex_values=False):
    """Scale and vectors of a file written by `wrdata FILE vec1 ... vecN`.

    Only ngspice's default layout is read, with wr_singlescale and
    wr_vecnames unset: no header line, one line per point, and on each line
    every vector as its own scale column followed by the value (real) or by
    the real and imaginary parts (complex), so 2*count or 3*count columns.
    With wr_singlescale the scale is written once per line and with
    wr_vecnames a line of names comes first; neither is read. ngspice writes
    a real vector of an AC plot (mag(), db()) with two columns, so real and
    complex vectors are not mixed in one file.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    if count < 1:
        raise MeasureError(f"{path}: vector count {count} is not positive")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    group = 3 if complex_values else 2
    columns = group * count
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}, line {number}: {len(fields)} columns where "
                               f"{count} {'complex' if complex_values else 'real'} "
                               f"vectors give {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            hint = " (wr_vecnames headers are not read)" if number == 1 else ""
            raise MeasureError(f"{path}, line {number}: non-numeric field in "
                               f"{line.strip()!r}{hint}") from None
        if not all(np.isfinite(row)):
            raise MeasureError(f"{path}, line {number}: non-finite value in {line.strip()!r}")
        if any(row[index] != row[0] for index in range(group, columns, group)):
            raise MeasureError(f"{path}, line {number}: scale columns disagree between vectors")
        rows.append(row)

    table = np.array(rows)
    scale = table[:, 0]
    if complex_values:
        vectors = [table[:, index + 1] + 1j * table[:, index + 2]
                   for index in range(0, columns, group)]
    else:
        vectors = [table[:, index + 1] for index in range(0, columns, group)]
    return scale, vectors


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def return_ratio(voltage_run, current_run, injected_at="fwd"):
    """Loop gain T from a double-injection probe, positive for negative feedback.

    The bench cuts the loop between fwd (driven by the loop) and ret (driving
    the loop) with `vinj ret fwd` and `iinj 0 fwd`. The voltage run has vinj
    at ac 1 and iinj at ac 0; the current run has vinj at ac 0 and iinj at
    ac 1. Each run holds complex v(fwd), v(ret) and i = i(vinj).

    Voltage run (f, r): Tv = -f/r.
    Current run (i): iinj sends -i into the ret side and 1 + i into the fwd
    side, and Ti = -(1 + i)/i.
    Middlebrook: T = (Tv*Ti - 1)/(Tv + Ti + 2), here multiplied through by
    -i*r so that an unloaded ret side (i = 0) gives T = Tv:

        T = (i*r - f*(1 + i)) / (r - i*(r - f))

    For a unilateral loop whose fwd side is a source -A*v(ret) behind Zo and
    whose ret side is a load Zi, Tv = A + Zo/Zi and Ti = (1 + A)*Zi/Zo, and
    the formula gives A*Zi/(Zi + Zo), the gain around the closed loop.

    For a balanced differential probe, drive vinj_p and vinj_n at ac +0.5 and
    -0.5 and iinj_p and iinj_n at ac +0.5 and -0.5, and pass
    fwd = v(fwd_p) - v(fwd_n), ret = v(ret_p) - v(ret_n) and
    i = i(vinj_p) - i(vinj_n).

    For a common-mode probe on two identical sides, drive both vinj at ac 1
    and both iinj at ac 0.5, in phase, and pass the averages of fwd and ret
    and the sum of the probe currents (common_mode).

    With injected_at="ret" the current run's source is `iinj 0 ret`. vinj
    joins fwd and ret, so every node voltage is the same as with the
    current into fwd, and vinj carries the unit current more: i - 1 of
    that run stands for the i above.
    """
    if injected_at not in ("fwd", "ret"):
        raise MeasureError(f"injected_at {injected_at!r} is neither 'fwd' nor 'ret'")
    arrays = {}
    for run_name, run in (("voltage run", voltage_run), ("current run", current_run)):
        for key in ("fwd", "ret", "i"):
            if key not in run:
                raise MeasureError(f"{run_name} lacks {key!r}")
            array = np.asarray(run[key], dtype=complex)
            if array.ndim != 1 or array.size == 0:
                raise MeasureError(f"{run_name} {key!r} is not a non-empty 1-D array")
            if not np.all(np.isfinite(array)):
                raise MeasureError(f"{run_name} {key!r} holds non-finite values")
            arrays[run_name, key] = array
    if len({array.size for array in arrays.values()}) != 1:
        raise MeasureError("runs hold arrays of different lengths")

    f = arrays["voltage run", "fwd"]
    r = arrays["voltage run", "ret"]
    i = arrays["current run", "i"] - (1 if injected_at == "ret" else 0)

    # A swapped pair of runs or a wrong ac level gives a plausible but wrong
    # T, so the vinj drop seen in each run is compared with 1 and 0.
    voltage_drop = r - f
    current_drop = arrays["current run", "ret"] - arrays["current run", "fwd"]
    voltage_scale = 1 + np.abs(r) + np.abs(f)
    current_scale = np.abs(arrays["current run", "ret"]) + np.abs(arrays["current run", "fwd"])
    if np.any(np.abs(voltage_drop - 1) > INJECTION_TOLERANCE * voltage_scale):
        raise MeasureError("voltage run: ret - fwd is not 1 (vinj should be at ac 1)")
    if np.any(np.abs(current_drop) > INJECTION_TOLERANCE * current_scale):
        raise MeasureError("current run: ret - fwd is not 0 (vinj should be at ac 0)")

    denominator = r - i * (r - f)
    if np.any(denominator == 0):
        raise MeasureError("return ratio is singular (r - i*(r - f) = 0)")
    return (i * r - f * (1 + i)) / denominator


def single_ended(vectors):
    """fwd, ret and i of a probe run written as v(fwd) v(ret) i(vinj)."""
    fwd, ret, current = vectors
    return {"fwd": fwd, "ret": ret, "i": current}


def differential(vectors):
    """fwd, ret and i of a balanced probe run written as v(fwd_p) v(fwd_n)
    v(ret_p) v(ret_n) i(vinj_p) i(vinj_n): differences."""
    fwd_p, fwd_n, ret_p, ret_n, current_p, current_n = vectors
    return {"fwd": fwd_p - fwd_n, "ret": ret_p - ret_n, "i": current_p - current_n}


def common_mode(vectors):
    """fwd, ret and i of a common-mode probe run in the column order of
    differential: the voltages averaged and the currents summed."""
    fwd_p, fwd_n, ret_p, ret_n, current_p, current_n = vectors
    return {"fwd": 0.5 * (fwd_p + fwd_n), "ret": 0.5 * (ret_p + ret_n),
            "i": current_p + current_n}


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and crossover in Hz of loop gain T.

    The crossover is where |T| falls through 1, interpolated linearly in
    log frequency against |T| in dB, and the phase is unwrapped from the
    lowest frequency and interpolated at the same point. When |T| falls
    through 1 more than once, the last downward crossing is used. The sweep
    must start below the first pole of the loop, where a negative-feedback
    loop has a positive real part.
    """
    frequency, loop_gain = sweep(frequency, loop_gain, "loop gain")
    magnitude = np.abs(loop_gain)

    # Sign and start
    if loop_gain[0].real < 0:
        raise Unstable(f"positive feedback at {frequency[0]:.4g} Hz "
                       f"(real part of T is {loop_gain[0].real:.4g})")
    if magnitude[0] < 1:
        raise MeasureError(f"sweep starts below unity loop gain "
                           f"(|T| = {magnitude[0]:.4g} at {frequency[0]:.4g} Hz)")

    # Last downward crossing
    above = magnitude >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise MeasureError(f"|T| never falls through 1 between {frequency[0]:.4g} "
                           f"and {frequency[-1]:.4g} Hz")
    k = falls[-1]

    crossover_hz, fraction = unity_crossing(frequency, magnitude, k)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    margin_deg = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])

    if margin_deg <= 0:
        raise Unstable(f"phase margin {margin_deg:.3g} deg at {crossover_hz:.4g} Hz")
    return float(margin_deg), float(crossover_hz)


def worst_of_phases(margins):
    """Name and margin of the least margin, of phases or of cuts."""
    if not margins:
        raise MeasureError("no phases given")
    for phase, margin in margins.items():
        if not np.isfinite(margin):
            raise MeasureError(f"{phase}: margin {margin} is not finite")
    return min(margins.items(), key=lambda item: item[1])


# ---------------------------------------------------------------------------
# Transient
# ---------------------------------------------------------------------------
def waveform(time, value):
    """Checked float arrays of one transient vector and its time scale."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value are not 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError("fewer than 2 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("time or value holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    return time, value


def window(time, value, edge, end):
    """Samples strictly inside (edge, end) with interpolated end points."""
    time, value = waveform(time, value)
    if not edge < end:
        raise MeasureError(f"window edge {edge:.6g} s is not before end {end:.6g} s")
    if time[0] > edge or time[-1] < end:
        raise MeasureError(f"data cover {time[0]:.6g} to {time[-1]:.6g} s, "
                           f"not the window {edge:.6g} to {end:.6g} s")
    inside = (time > edge) & (time < end)
    window_time = np.concatenate(([edge], time[inside], [end]))
    window_value = np.concatenate(([np.interp(edge, time, value)], value[inside],
                                   [np.interp(end, time, value)]))
    return window_time, window_value


def settled_value(time, value, start, end):
    """Mean of the samples in [start, end]."""
    time, value = waveform(time, value)
    chosen = (time >= start) & (time <= end)
    if np.count_nonzero(chosen) < 2:
        raise MeasureError(f"fewer than 2 samples between {start:.6g} and {end:.6g} s")
    return float(np.mean(value[chosen]))


def settling_time(time, value, edge, end, final, step, band=1e-3):
    """Time from edge to the last moment |value - final| leaves band*|step|.

    The exit is interpolated linearly between samples. The signal must be
    inside the band at end and over the whole last fifth of [edge, end];
    otherwise the phase ends before the signal settles and NotSettled is
    raised. A signal that stays inside the band gives 0.
    """
    if not (np.isfinite(final) and np.isfinite(step) and step != 0):
        raise MeasureError(f"final {final} and step {step} must be finite, step nonzero")
    if not (np.isfinite(band) and band > 0):
        raise MeasureError(f"band {band} is not a positive fraction")
    window_time, window_value = window(time, value, edge, end)
    tolerance = band * abs(step)
    error = np.abs(window_value - final)
    outside = np.flatnonzero(error > tolerance)

    if error[-1] > tolerance:
        raise NotSettled(f"{error[-1]:.4g} from the final value {final:.6g} at {end:.6g} s, "
                         f"band {tolerance:.4g}")
    if outside.size == 0:
        return 0.0

    # The sample after the last one outside is inside, so the line between
    # them meets the band edge on the outside sample's side exactly once.
    k = outside[-1]
    boundary = final + np.sign(window_value[k] - final) * tolerance
    rise = window_value[k + 1] - window_value[k]
    exit_time = window_time[k] + ((boundary - window_value[k]) / rise
                                  * (window_time[k + 1] - window_time[k]))

    last_fifth = end - SETTLED_FRACTION * (end - edge)
    if exit_time > last_fifth:
        raise NotSettled(f"signal leaves the band at {exit_time:.6g} s, "
                         f"inside the last fifth of the window (from {last_fifth:.6g} s)")
    return float(exit_time - edge)


def final_error_pct(value, ideal):
    """Error of value from ideal in percent of |ideal|."""
    if not (np.isfinite(value) and np.isfinite(ideal)):
        raise MeasureError(f"value {value} or ideal {ideal} is not finite")
    if ideal == 0:
        raise MeasureError("ideal value is 0, so no relative error")
    return float(100 * abs(value - ideal) / abs(ideal))


def slew_rate(time, value, edge, end, low=0.2, high=0.8):
    """Average slope magnitude between the low and high crossings of the change
    from the value at edge to the settled value at end, in units per second."""
    if not 0 <= low < high <= 1:
        raise MeasureError(f"crossing fractions {low} and {high} are not 0 <= low < high <= 1")
    window_time, window_value = window(time, value, edge, end)
    start, settled = window_value[0], window_value[-1]
    change = settled - start
    if change == 0:
        raise MeasureError(f"no change between {edge:.6g} and {end:.6g} s, "
                           f"so no {low:.0%} and {high:.0%} crossings")

    # Crossings of progress, 0 at edge and exactly 1 at end
    progress = (window_value - start) / change
    low_time, low_index = crossing(window_time, progress, low, 0)
    high_time, _ = crossing(window_time, progress, high, low_index)
    if high_time <= low_time:
        raise MeasureError(f"{low:.0%} and {high:.0%} crossings fall at one time "
                           f"{low_time:.6g} s")
    return float((high - low) * abs(change) / (high_time - low_time))


def crossing(time, progress, level, first):
    """Interpolated time and sample index where progress first reaches level,
    searching from sample first on."""
    j = first + int(np.argmax(progress[first:] >= level))
    if j == 0:
        return float(time[0]), 0
    fraction = (level - progress[j - 1]) / (progress[j] - progress[j - 1])
    return float(time[j - 1] + fraction * (time[j] - time[j - 1])), j


# ---------------------------------------------------------------------------
# Open-loop gain
# ---------------------------------------------------------------------------
def unity_gain_frequency(frequency, gain):
    """Frequency in Hz where |gain| first falls through 1, interpolated in
    log frequency against dB."""
    frequency, gain = sweep(frequency, gain, "gain")
    magnitude = np.abs(gain)
    above = magnitude >= 1
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if not above[0] or falls.size == 0:
        raise MeasureError(f"|gain| does not fall through 1 between {frequency[0]:.4g} "
                           f"and {frequency[-1]:.4g} Hz")
    return unity_crossing(frequency, magnitude, falls[0])[0]


# ---------------------------------------------------------------------------
# Frequency sweeps
# ---------------------------------------------------------------------------
def sweep(frequency, response, name):
    """Checked frequency and complex response arrays of an AC run."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError(f"frequency and {name} are not 1-D arrays of one length")
    if frequency.size < 2:
        raise MeasureError("fewer than 2 frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError(f"frequency or {name} holds non-finite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and strictly increasing")
    zero = np.abs(response) == 0
    if np.any(zero):
        raise MeasureError(f"{name} is zero at {frequency[zero][0]:.4g} Hz")
    return frequency, response


def unity_crossing(frequency, magnitude, k):
    """Frequency where the magnitude falls through 1 between points k and
    k + 1, interpolated in log frequency against dB, and the fraction of the
    interval where it falls."""
    decibels = 20 * np.log10(magnitude[k:k + 2])
    log_frequency = np.log10(frequency[k:k + 2])
    fraction = decibels[0] / (decibels[0] - decibels[1])
    return float(10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))), fraction


# ---------------------------------------------------------------------------
# Output swing
# ---------------------------------------------------------------------------
SWING_MINIMUM_POINTS = 50


class NotLinear(MeasureError):
    pass


def transfer(x, y):
    """Checked float arrays of a swept transfer curve, x increasing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("input and output are not 1-D arrays of one length")
    if x.size < SWING_MINIMUM_POINTS:
        raise MeasureError(f"{x.size} points, fewer than {SWING_MINIMUM_POINTS} for an "
                           "incremental gain")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("input or output holds non-finite values")
    if x[-1] < x[0]:
        x, y = x[::-1], y[::-1]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("input is not strictly monotonic")
    return x, y


def incremental_gain(x, y, smoothing):
    """Centres and slopes of least-squares lines through the output, resampled
    on an even input grid of as many points, over windows of `smoothing`
    times the sweep; the windows span several simulator steps, so that the
    kinks of the piecewise-linear output do not show as noise."""
    grid = np.linspace(x[0], x[-1], x.size)
    spacing = grid[1] - grid[0]
    half = max(1, int(round(smoothing * (x[-1] - x[0]) / (2 * spacing))))
    offsets = np.arange(-half, half + 1)
    weights = offsets / (spacing * np.sum(offsets ** 2.0))
    slopes = np.correlate(np.interp(grid, x, y), weights, mode="valid")
    return grid[half:grid.size - half], slopes


def band_exit(centres, deviation, inside, outside, tolerance):
    """Input where the deviation crosses tolerance between two neighbouring
    windows, one inside the band and one outside, interpolated linearly."""
    fraction = (tolerance - deviation[inside]) / (deviation[outside] - deviation[inside])
    return centres[inside] + fraction * (centres[outside] - centres[inside])


def linear_span(x, y, tolerance=0.01, smoothing=0.01, least_gain=0.0):
    """Lower and upper output at the edges of the region around mid-scale
    where the incremental gain dy/dx stays within tolerance of its
    mid-scale value.

    The sweep may run either way. Mid-scale is the input x = 0, not the
    middle of the swept output: x = 0 is where the bench holds the output at
    its common mode, and it does not move with the clipping, whose
    asymmetry would shift the middle of the swept output. The gain is the
    slope of a least-squares line over a window of `smoothing` times the
    sweep (see incremental_gain); the mid-scale gain is interpolated at
    x = 0, and each edge is interpolated between the last window inside the
    band and the first outside. Where the band holds up to an end of the
    sweep the true span is unknown, and MeasureError is raised. NotLinear
    is raised where the magnitude of the gain at mid-scale is not above
    least_gain, or where the gain stays within the band over less than one
    window, so that there is no linear region to measure.
    """
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise MeasureError(f"tolerance {tolerance} is not a positive fraction")
    if not (np.isfinite(smoothing) and 0 < smoothing < 1):
        raise MeasureError(f"smoothing {smoothing} is not a fraction of the sweep")
    x, y = transfer(x, y)
    centres, slopes = incremental_gain(x, y, smoothing)
    if not centres[0] <= 0 <= centres[-1]:
        raise MeasureError(f"gain is known from x = {centres[0]:.4g} to {centres[-1]:.4g}, "
                           "which does not hold mid-scale x = 0")
    middle = float(np.interp(0.0, centres, slopes))
    if not abs(middle) > least_gain:
        raise NotLinear(f"incremental gain at mid-scale is {middle:.4g}, not above "
                        f"{least_gain:.4g} in magnitude")
    deviation = np.abs(slopes / middle - 1)
    centre = int(np.argmin(np.abs(centres)))
    if deviation[centre] > tolerance:
        raise NotLinear(f"incremental gain changes by more than {tolerance:.3g} of itself "
                        "between mid-scale and the nearest window centre")

    above = np.flatnonzero(deviation[centre:] > tolerance)
    below = np.flatnonzero(deviation[:centre] > tolerance)
    if above.size == 0 or below.size == 0:
        end = y[-1] if above.size == 0 else y[0]
        raise MeasureError(f"incremental gain stays within {tolerance:.3g} of its mid-scale "
                           f"value up to the end of the sweep at output {end:.4g}, so the "
                           "sweep is too narrow to find the span")
    upper = centre + int(above[0])
    lower = int(below[-1])
    high_x = band_exit(centres, deviation, upper - 1, upper, tolerance)
    low_x = band_exit(centres, deviation, lower + 1, lower, tolerance)
    if high_x - low_x < smoothing * (x[-1] - x[0]):
        raise NotLinear(f"incremental gain stays within {tolerance:.3g} of its mid-scale "
                        f"value only from x = {low_x:.4g} to {high_x:.4g}, less than one "
                        "window")
    edges = sorted((float(np.interp(low_x, x, y)), float(np.interp(high_x, x, y))))
    return edges[0], edges[1]


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def rms_noise(frequency, density, start, stop):
    """RMS noise in V over the band start to stop, in Hz, from a density in
    V/sqrt(Hz) such as ngspice's onoise_spectrum: the square root of the
    trapezoidal integral of the density squared over frequency. The points
    must rise and run from start to stop."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("noise density needs two or more points, one for each frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise density frequencies do not rise")
    if not (np.isclose(frequency[0], start, rtol=1e-6, atol=0)
            and np.isclose(frequency[-1], stop, rtol=1e-6, atol=0)):
        raise MeasureError(f"noise density runs from {frequency[0]:.6g} to {frequency[-1]:.6g} "
                           f"Hz, not over the band {start:.6g} to {stop:.6g} Hz")
    if np.any(density < 0):
        raise MeasureError("noise density has a negative value")
    return float(np.sqrt(np.trapezoid(density ** 2, frequency)))
