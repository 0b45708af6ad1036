# ===========================================================================
# tables.py
# gm/ID tables from batch ngspice sweeps
# ===========================================================================
import json
import math
import os
import shutil
import subprocess
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jiago.spec import Corner
from jiago.spice import models, raw

# ---------------------------------------------------------------------------
# Sweep grid
# ---------------------------------------------------------------------------
LENGTHS = (0.15, 0.18, 0.25, 0.3, 0.35, 0.4, 0.5, 0.75, 1.0, 2.0)
FINGER_WIDTH = 5.0
VGS_STEP = 0.01
VDS_STEP = 0.05
VSB_VALUES = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5)
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
FORMAT_VERSION = 1


@dataclass(frozen=True)
class DeviceKind:
    name: str
    polarity: int
    min_length: float

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    def lengths(self):
        return [length for length in LENGTHS if length >= self.min_length]


DEVICES = {
    "nfet_01v8":     DeviceKind("nfet_01v8",     +1, 0.15),
    "pfet_01v8":     DeviceKind("pfet_01v8",     -1, 0.15),
    "nfet_01v8_lvt": DeviceKind("nfet_01v8_lvt", +1, 0.15),
    "pfet_01v8_lvt": DeviceKind("pfet_01v8_lvt", -1, 0.35),
}


class TableError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# Crossings of the specification's ranges, run once outside CI.
CROSSINGS = {
    "ss_cold":         Corner("ss_cold",         "ss", 1.62, -20),
    "ff_hot_low":      Corner("ff_hot_low",      "ff", 1.62,  85),
    "sf_hot":          Corner("sf_hot",          "sf", 1.62,  85),
    "sf_cold":         Corner("sf_cold",         "sf", 1.62, -20),
    "fs_hot":          Corner("fs_hot",          "fs", 1.62,  85),
    "fs_cold":         Corner("fs_cold",         "fs", 1.62, -20),
    "tt_passive_high": Corner("tt_passive_high", "tt", 1.8,   27, "high", "high"),
    "tt_passive_low":  Corner("tt_passive_low",  "tt", 1.8,   27, "low",  "low"),
}


# Crossings that a make target sweeps; the others are swept by name.
CROSSING_TARGETS = {
    "ss_cold": "crossings",
}


def sweep_command(corner_name):
    """The command that writes the table of a corner."""
    if corner_name in CROSSING_TARGETS:
        return f"make {CROSSING_TARGETS[corner_name]}"
    if corner_name in CROSSINGS:
        return f"jiago tables --corner {corner_name}"
    return "make tables"


def choose_corners(spec, names=()):
    """The spec's corners, or those named (the spec's or crossings)."""
    if not names:
        return list(spec.corners)
    known = {corner.name: corner for corner in spec.corners}
    known.update(CROSSINGS)
    chosen = []
    for name in names:
        if name not in known:
            raise TableError(f"corner {name!r} is neither in {spec.path} nor a crossing "
                             f"({', '.join(sorted(CROSSINGS))})")
        chosen.append(known[name])
    return chosen


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def instance_name(kind, length):
    return f"x{kind.name}_{length:g}".replace(".", "p")


def vector_name(kind, length, quantity):
    return f"@m.{instance_name(kind, length)}.m{kind.model}[{quantity}]"


def deck(corner, kit_name="sky130"):
    """One deck that sweeps every device of the grid at one corner."""
    vdd = corner.vdd
    lines = [
        f"* jiago gm/ID sweep, corner {corner.name}",
        models.library_line(corner.process, kit_name).rstrip(),
        f".option temp={corner.temp}",
        "",
        "* nmos terminals: gate g, drain d, source 0, bulk bn",
        "vgs g 0 0",
        "vds d 0 0",
        "vbn 0 bn 0",
        "* pmos terminals mirror the nmos ones about the source",
        "egp gp 0 0 g 1",
        "edp dp 0 0 d 1",
        "ebp bp 0 0 bn 1",
        "",
    ]
    names = []
    for kind in DEVICES.values():
        gate, drain, bulk = ("g", "d", "bn") if kind.polarity > 0 else ("gp", "dp", "bp")
        for length in kind.lengths():
            lines.append(f"{instance_name(kind, length)} {drain} {gate} 0 {bulk} {kind.model} "
                         f"W={FINGER_WIDTH:g} L={length:g}")
            names.extend(vector_name(kind, length, quantity) for quantity in QUANTITIES)

    # whole steps only, so no sweep runs past the corner's supply
    steps_vgs = int(math.floor(vdd / VGS_STEP + 1e-6))
    steps_vds = int(math.floor((vdd - VDS_STEP) / VDS_STEP + 1e-6))
    vgs_stop = steps_vgs * VGS_STEP
    vds_stop = VDS_STEP + steps_vds * VDS_STEP
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(g) v(d) " + " ".join(names),
    ]
    for index, vsb in enumerate(VSB_VALUES):
        lines += [
            f"alter vbn dc = {vsb:g}",
            f"dc vgs 0 {vgs_stop:.4f} {VGS_STEP:g} vds {VDS_STEP:g} {vds_stop:.4f} {VDS_STEP:g}",
        ]
        for kind in DEVICES.values():
            kind_names = [vector_name(kind, length, quantity)
                          for length in kind.lengths() for quantity in QUANTITIES]
            lines += [
                f"write {raw_name(kind, index)} v(g) v(d) " + " ".join(kind_names),
                f"echo progress: {corner.name} {kind.name} vsb {vsb:g} V "
                f"({index + 1} of {len(VSB_VALUES)})",
            ]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def raw_name(kind, vsb_index):
    return f"{kind.name}_vsb{vsb_index}.raw"


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------
def run_corner(corner, out_dir, kit_name="sky130", echo=print):
    """Sweep one corner in its own run folder and write CORNER.npz."""
    out_dir = Path(out_dir)
    run_dir = out_dir / f"run_{corner.name}"
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.raw"):
        old.unlink()
    deck_path = run_dir / "sweep.sp"
    deck_path.write_text(deck(corner, kit_name))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = run_dir / "ngspice.log"
    with log_path.open("w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=run_dir,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, env=environment)
        for line in process.stdout:
            log.write(line)
            if line.startswith("progress:"):
                echo(line.rstrip())
        status = process.wait()
    text = log_path.read_text()
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if status != 0 or errors:
        tail = "\n".join((errors or text.splitlines())[-15:])
        raise TableError(f"ngspice failed on corner {corner.name} (exit {status}):\n{tail}")

    try:
        table = assemble(corner, run_dir, models.library_path(kit_name))
    except raw.RawError as error:
        raise TableError(f"corner {corner.name}: {error}") from None
    path = out_dir / f"{corner.name}.npz"
    save(table, path)
    for done in run_dir.glob("*.raw"):
        done.unlink()
    return path


def run_corners(corners, out_dir, kit_name="sky130", workers=None, echo=print):
    """One ngspice process for each corner, run side by side."""
    for corner in corners:
        models.section_lines(corner.process, kit_name)
    workers = workers or min(len(corners), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_corner, corner, out_dir, kit_name, echo) for corner in corners]
        return [future.result() for future in futures]


# ---------------------------------------------------------------------------
# Table assembly and storage
# ---------------------------------------------------------------------------
def _vector(vectors, name):
    for key in (name, f"i({name})", f"v({name})"):
        if key in vectors:
            return vectors[key]
    raise TableError(f"vector {name} is missing from the sweep output")


def assemble(corner, run_dir, library):
    """Arrays [length, vsb, vds, vgs] of every quantity of every device."""
    table = {
        "meta": {
            "format": FORMAT_VERSION,
            "corner": corner.__dict__,
            "kit_library": str(library),
            "finger_width": FINGER_WIDTH,
            "vsb": list(VSB_VALUES),
            "devices": {},
        },
        "arrays": {},
    }
    vgs_grid = vds_grid = None
    for kind in DEVICES.values():
        lengths = kind.lengths()
        per_vsb = []
        for index in range(len(VSB_VALUES)):
            vectors = raw.read(Path(run_dir) / raw_name(kind, index))
            vgs = np.round(_vector(vectors, "v(g)"), 6)
            vds = np.round(_vector(vectors, "v(d)"), 6)
            grid_vgs = np.unique(vgs)
            grid_vds = np.unique(vds)
            if len(vgs) != len(grid_vgs) * len(grid_vds):
                raise TableError(f"sweep of {kind.name} at corner {corner.name} is not a full grid")
            if vgs_grid is None:
                vgs_grid, vds_grid = grid_vgs, grid_vds
            shape = (len(grid_vds), len(grid_vgs))
            stack = []
            for length in lengths:
                stack.append([_vector(vectors, vector_name(kind, length, quantity)).reshape(shape)
                              for quantity in QUANTITIES])
            per_vsb.append(stack)
        # [vsb, length, quantity, vds, vgs] -> [quantity][length, vsb, vds, vgs]
        data = np.array(per_vsb).transpose(2, 1, 0, 3, 4)
        for position, quantity in enumerate(QUANTITIES):
            values = data[position]
            if quantity in ("id", "vth", "vdsat"):
                values = np.abs(values)
            elif quantity in ("cgs", "cgd"):
                values = -values
            table["arrays"][f"{kind.name}/{quantity}"] = values.astype(np.float32)
        table["meta"]["devices"][kind.name] = {"polarity": kind.polarity, "lengths": lengths}
    table["meta"]["vgs"] = vgs_grid.tolist()
    table["meta"]["vds"] = vds_grid.tolist()
    return table


def save(table, path):
    """Write CORNER.npz and its uncompressed copy."""
    arrays = {name.replace("/", "__"): values for name, values in table["arrays"].items()}
    np.savez_compressed(path, meta=np.array(json.dumps(table["meta"])), **arrays)
    unpack(path)


# ---------------------------------------------------------------------------
# Uncompressed copy
# ---------------------------------------------------------------------------
# CORNER.npz stays the table of record. Beside it, CORNER.arrays/ holds its
# members as plain .npy files, which load by memory map with no
# decompression, and an index of the archive's size and modification time
# and of the CRC and size of each member as the archive lists them. A copy
# whose index differs from the archive, or whose files are not of the
# listed size, is written again before it is read.
UNPACKED_SUFFIX = ".arrays"
INDEX = "index.json"


def unpacked_folder(path):
    """The copy's folder, beside the archive itself where `path` is a link."""
    path = Path(path).resolve()
    return path.with_name(path.stem + UNPACKED_SUFFIX)


def _index(path):
    """What the copy must match: the archive's size and modification time,
    and the CRC and size of every member from the archive's own index."""
    try:
        status = path.stat()
        with zipfile.ZipFile(path) as archive:
            members = {info.filename: [info.CRC, info.file_size] for info in archive.infolist()}
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path}: not a readable gm/ID table ({error})") from None
    for name in members:
        if Path(name).name != name or not name.endswith(".npy"):
            raise TableError(f"{path}: not a readable gm/ID table (member {name!r})")
    return {"size": status.st_size, "modified_ns": status.st_mtime_ns, "members": members}


def _current(folder, index):
    """Whether the copy in `folder` is that of the archive with `index`."""
    try:
        if json.loads((folder / INDEX).read_text()) != index:
            return False
        return all((folder / name).stat().st_size == size
                   for name, (_, size) in index["members"].items())
    except (OSError, ValueError):
        return False


def unpack(path):
    """Write the uncompressed copy of a table from its archive."""
    path = Path(path)
    index = _index(path)
    folder = unpacked_folder(path)
    staging = folder.with_name(f"{folder.name}.{os.getpid()}.tmp")
    try:
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir(parents=True)
        with zipfile.ZipFile(path) as archive:
            for name in index["members"]:
                with archive.open(name) as source, (staging / name).open("wb") as target:
                    shutil.copyfileobj(source, target, 1 << 22)
        (staging / INDEX).write_text(json.dumps(index))

        if folder.is_dir():
            shutil.rmtree(folder, ignore_errors=True)
        try:
            os.replace(staging, folder)
        except OSError:
            # another process may have written the same copy meanwhile
            if not _current(folder, index):
                raise
    except (zipfile.BadZipFile, zlib.error, EOFError) as error:
        raise TableError(f"{path}: not a readable gm/ID table ({error})") from None
    except OSError as error:
        raise TableError(f"{folder}: cannot write the uncompressed copy of {path.name} "
                         f"({error}); run `{sweep_command(path.stem)}` to write the table "
                         f"and its copy") from None
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return folder


def _read_unpacked(path, folder, index):
    try:
        meta = json.loads(str(np.load(folder / "meta.npy", allow_pickle=False)))
        # plain views of the maps index faster than numpy.memmap does
        arrays = {name.removesuffix(".npy").replace("__", "/"):
                  np.load(folder / name, mmap_mode="r", allow_pickle=False).view(np.ndarray)
                  for name in index["members"] if name != "meta.npy"}
    except (OSError, ValueError, EOFError) as error:
        raise TableError(f"{path}: not a readable gm/ID table ({error})") from None
    return meta, arrays


def load(path):
    """Read a table written by `save`, through its uncompressed copy; any
    damage is a TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found (run `{sweep_command(path.stem)}`)")
    index = _index(path)
    folder = unpacked_folder(path)
    if not _current(folder, index):
        unpack(path)
    try:
        meta, arrays = _read_unpacked(path, folder, index)
    except TableError:
        # a copy of the listed sizes can still be damaged; one more from the
        # archive settles whether the archive itself is
        unpack(path)
        meta, arrays = _read_unpacked(path, folder, index)
    return _checked(path, meta, arrays)


def _checked(path, meta, arrays):
    if not isinstance(meta, dict):
        raise TableError(f"{path}: table metadata is not a record")
    if meta.get("format") != FORMAT_VERSION:
        raise TableError(f"{path}: table format {meta.get('format')} is not {FORMAT_VERSION}")
    for key in ("corner", "finger_width", "vgs", "vds", "vsb", "devices"):
        if key not in meta:
            raise TableError(f"{path}: table metadata lacks {key!r}")
    if not isinstance(meta["devices"], dict) or not meta["devices"]:
        raise TableError(f"{path}: table holds no device")
    try:
        expected_grid = (len(meta["vsb"]), len(meta["vds"]), len(meta["vgs"]))
        for device, entry in meta["devices"].items():
            for quantity in QUANTITIES:
                values = arrays.get(f"{device}/{quantity}")
                expected = (len(entry["lengths"]),) + expected_grid
                if values is None or values.shape != expected:
                    raise TableError(f"{path}: {device}/{quantity} is missing or misshapen")
    except (KeyError, TypeError) as error:
        raise TableError(f"{path}: table metadata is malformed ({error})") from None
    return {"meta": meta, "arrays": arrays}
