# ===========================================================================
# mc.py
# Mismatch Monte Carlo of the mc bench at tt, for `make mc`
# ===========================================================================
"""Runs the mc bench on the schematic for N mismatch samples at tt, with
fixed seeds 1..N and the sample header that signoff writes, and summarises
offset_mv, cmrr_db and psrr_db: count, mean, sample sigma and extremes, a
histogram of each, and every sample that gave no figure with its reason."""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from jiago import bench, netlist, post, sizing, spec
from jiago.measure import MeasureError
from jiago.spice import models, run

BENCH       = "mc"
CORNER      = "tt"
SAMPLES     = 1000
OUT         = Path("build/mc")
FIGURES     = ("offset_mv", "cmrr_db", "psrr_db")
UNITS       = {"offset_mv": "mV", "cmrr_db": "dB", "psrr_db": "dB"}
NOMINAL     = ".param MC_MM_SWITCH=0"
MISMATCH    = ".param MC_MM_SWITCH=1"
BINS        = 30


class McError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def sample_header(corner, seed):
    """The corner's model lines with the mismatch switch on, then the seed,
    as signoff heads the run of a mismatch sample."""
    header = models.corner_header(corner.process, corner.res, corner.cap)
    if header.splitlines().count(NOMINAL) != 1:
        raise McError(f"the {corner.process} model header has no single '{NOMINAL}' line")
    return header.replace(NOMINAL, MISMATCH) + f".option seed={seed}\n"


def sample_deck(corner, design_spec, netlist_dir, seed):
    """The mc bench for one mismatch sample, runnable by itself."""
    return bench.standalone_deck(BENCH, corner, design_spec, netlist_dir,
                                 sample_header(corner, seed),
                                 f"mismatch seed {seed}, run by jiago mc")


# ---------------------------------------------------------------------------
# Samples
# ---------------------------------------------------------------------------
def sample_name(seed):
    return f"{CORNER}_sample_{seed}"


def sample_figures(folder):
    """The post's figures of one run folder: a number or a Missed each."""
    return post.FIGURES[BENCH](post.Run(folder, f"{run.BENCH}.out"))


def run_samples(design_spec, netlist_dir, folder, samples, workers):
    """Figures of samples 1..N by seed; a failed run or post gives its error
    in place of the figures."""
    corner = design_spec.corner(CORNER)
    decks = {sample_name(seed): sample_deck(corner, design_spec, netlist_dir, seed)
             for seed in range(1, samples + 1)}
    _, failures = run.run_each(decks, folder, workers)
    found = {}
    for seed in range(1, samples + 1):
        name = sample_name(seed)
        if name in failures:
            found[seed] = failures[name]
            continue
        try:
            found[seed] = sample_figures(Path(folder) / name)
        except MeasureError as error:
            found[seed] = error
    return found


def split(found, figure):
    """Values of one figure over the samples, and the reason of each sample
    that gave none."""
    values, missing = [], {}
    for seed, figures in sorted(found.items()):
        if isinstance(figures, Exception):
            missing[seed] = f"no run figures ({str(figures).splitlines()[0]})"
            continue
        value = figures.get(figure)
        if isinstance(value, float) and math.isfinite(value):
            values.append(value)
        elif isinstance(value, post.Missed):
            missing[seed] = value.reason
        else:
            missing[seed] = "not printed"
    return values, missing


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float
    low: float
    high: float


def statistics(values):
    """Mean and sample sigma (N - 1 in the denominator) of two or more values."""
    count = len(values)
    if count < 2:
        raise McError(f"a sample sigma needs two values or more, not {count}")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return Statistics(count, mean, sigma, min(values), max(values))


def summary_text(found, samples):
    lines = [f"{BENCH} bench at {CORNER}, {samples} mismatch samples, seeds 1 to {samples}", ""]
    for figure in FIGURES:
        values, missing = split(found, figure)
        unit = UNITS[figure]
        lines.append(f"{figure}: {len(values)} samples gave a figure, {len(missing)} gave none")
        try:
            found_statistics = statistics(values)
        except McError as error:
            lines.append(f"  no statistics: {error}")
        else:
            lines.append(f"  count {found_statistics.count}, mean {found_statistics.mean:.6g} {unit}, "
                         f"sigma {found_statistics.sigma:.6g} {unit}, "
                         f"min {found_statistics.low:.6g} {unit}, "
                         f"max {found_statistics.high:.6g} {unit}")
        for seed, reason in missing.items():
            lines.append(f"  seed {seed}: {reason}")
        lines.append("")
    return "\n".join(lines)


def write_histograms(found, out):
    import matplotlib

    # The backend is chosen before pyplot loads, so no display is needed.
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    for figure in FIGURES:
        values, missing = split(found, figure)
        axes = pyplot.figure(figsize=(6.0, 4.0)).add_subplot()
        axes.hist(values, bins=BINS)
        axes.set_xlabel(f"{figure} ({UNITS[figure]})")
        axes.set_ylabel("samples")
        axes.set_title(f"{figure}: {len(values)} samples, {len(missing)} without a figure")
        path = Path(out) / f"{figure}.png"
        axes.figure.savefig(path, dpi=100)
        pyplot.close(axes.figure)
        written.append(path)
    return written


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def default_workers():
    # The cores this process may run on, so that a taskset limit holds.
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jiago.mc")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--sizing", type=Path, default=sizing.DEFAULT_SIZING)
    parser.add_argument("--spec", type=Path, default=spec.DEFAULT_SPEC)
    arguments = parser.parse_args(argv)
    if arguments.samples < 1:
        parser.error(f"--samples must be at least 1, not {arguments.samples}")
    workers = arguments.workers or default_workers()

    start = time.monotonic()
    design_spec = spec.load(arguments.spec)
    out = arguments.out
    netlist.write_all(arguments.sizing, out / "netlist")
    found = run_samples(design_spec, out / "netlist", out / "runs", arguments.samples, workers)
    text = summary_text(found, arguments.samples)
    (out / "summary.txt").write_text(text)
    write_histograms(found, out)
    print(text)
    print(f"{arguments.samples} samples on {workers} workers in "
          f"{time.monotonic() - start:.1f} s; summary and histograms in {out}")
    incomplete = sum(1 for figure in FIGURES if split(found, figure)[1])
    return 1 if incomplete else 0


if __name__ == "__main__":
    sys.exit(main())
