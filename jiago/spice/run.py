# ===========================================================================
# run.py
# Batch ngspice runs, each in its own folder
# ===========================================================================
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jiago.spice import models

NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE   = re.compile(rf"^\s*[a-z_][a-z0-9_]*\s*=\s*{NUMBER}\s*$")
BENCH         = "bench"
TAIL_LINES    = 15
CONTEXT_LINES = 2

# "instance line, ignored" and "no such command" are warnings only: ngspice
# drops the line or the command and carries on, so the run would describe
# another circuit. "transient op started" means that Newton iteration found
# no operating point and ngspice fell back on a transient, which can leave a
# node with no DC level at any voltage.
FAILURE_MARKS = (
    "timestep too small",
    "singular matrix",
    "gmin stepping failed",
    "source stepping failed",
    "doanalyses: iteration limit",
    "could not find a valid modelname",
    "unknown subckt",
    "no such vector",
    "instance line, ignored",
    "no such command",
    "transient op started",
)


class SimulationError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Output screening
# ---------------------------------------------------------------------------
def failure_indices(lines):
    """Indices of output lines that mark a failed or untrusted run."""
    found = []
    for index, line in enumerate(lines):
        if FIGURE_LINE.match(line):
            continue
        lowered = line.lower()
        if "error" in lowered or any(mark in lowered for mark in FAILURE_MARKS):
            found.append(index)
    return found


def quoted(lines, failures):
    """The failure lines and the lines after each, or else the end of the output."""
    kept = sorted({shown for index in failures
                   for shown in range(index, min(index + 1 + CONTEXT_LINES, len(lines)))})
    chosen = [lines[index] for index in kept] if kept else lines
    return "\n".join("    " + line.rstrip() for line in chosen[-TAIL_LINES:])


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------
def run(deck_text, folder, name=BENCH, timeout_s=600):
    """Run one deck with `ngspice -b` in folder and return its output, with
    one thread and the kit's start-up settings."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck_text)
    start_up = ["set num_threads=1"] + models.start_up_lines()
    (folder / ".spiceinit").write_text("\n".join(start_up) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    out_path = folder / f"{name}.out"
    with out_path.open("w") as out:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                       stdout=out, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, text=True, env=environment)
        except FileNotFoundError:
            raise SimulationError(f"{deck_path}: ngspice is not on PATH") from None
        try:
            status = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            status = None
    text = out_path.read_text(errors="replace")
    lines = text.splitlines()
    failures = failure_indices(lines)

    if status is None:
        raise SimulationError(f"{deck_path}: ngspice stopped at the {timeout_s:g} s time-out:\n"
                              f"{quoted(lines, failures)}")
    if status != 0 or failures:
        raise SimulationError(f"{deck_path}: ngspice failed (exit {status}):\n"
                              f"{quoted(lines, failures)}")
    return text


def run_each(decks, folder, workers=None):
    """Run named decks in parallel, each in folder/NAME. Returns the outputs
    of the runs that passed and the SimulationError of each that failed."""
    folder = Path(folder)
    if not decks:
        return {}, {}
    if workers is None:
        workers = min(len(decks), os.cpu_count() or 1)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(run, text, folder / name) for name, text in decks.items()}
    outputs, failures = {}, {}
    for name, future in futures.items():
        try:
            outputs[name] = future.result()
        except SimulationError as error:
            failures[name] = error
    return outputs, failures
