# ===========================================================================
# test_lookup.py
# Table lookup against direct ngspice operating points
# ===========================================================================
import bisect
import itertools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jiago import spec
from jiago.lookup import EDGE, LOG_QUANTITIES, LookupRangeError, Tables, _interpolate
from jiago.spice import models
from jiago.tables import QUANTITIES

REPOSITORY = Path(__file__).resolve().parent.parent
TABLES     = REPOSITORY / "build" / "tables"
SPEC       = REPOSITORY / "specs" / "cds_amp.toml"

DEVICES = {
    "nfet_01v8":     +1,
    "pfet_01v8":     -1,
    "nfet_01v8_lvt": +1,
    "pfet_01v8_lvt": -1,
}

# Direct check bias
WIDTH   = 5.0
LENGTH  = 0.5
VDS     = 0.9
VSB     = 0.0
TARGETS = (20.0, 12.0, 6.0)

TOLERANCES = {
    "id":  0.02,
    "gm":  0.02,
    "cgg": 0.05,
    "cgs": 0.05,
    "cgd": 0.05,
}


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def table_path(corner):
    path = TABLES / f"{corner}.npz"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables` first")
    return path


def require_kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        pytest.fail("PDK_ROOT is not set to an installed kit; set it and run `make tables`")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def corners():
    return spec.load(SPEC)


@pytest.fixture(scope="module")
def corner_tables():
    loaded = {}

    def get(name):
        if name not in loaded:
            loaded[name] = Tables.load(table_path(name))
        return loaded[name]

    return get


def grid_index(grid, value):
    matches = np.flatnonzero(np.isclose(np.asarray(grid, dtype=float), value, atol=1e-9))
    assert len(matches) == 1, f"{value} is not a grid value"
    return int(matches[0])


def column(table, device, quantity, length, vds, vsb):
    """One VGS sweep of the stored table, as float."""
    values = table.arrays[f"{device}/{quantity}"]
    return values[grid_index(table.lengths(device), length),
                  grid_index(table.vsb, vsb),
                  grid_index(table.vds, vds)].astype(float)


def gm_id_range(table, device, length, vds, vsb):
    """Peak gm/ID and its value at the top of the VGS sweep."""
    current = column(table, device, "id", length, vds, vsb)
    ratio = column(table, device, "gm", length, vds, vsb) / current
    peak = int(np.argmax(ratio))
    return float(ratio[peak:].min()), float(ratio[peak])


# ---------------------------------------------------------------------------
# Direct operating points
# ---------------------------------------------------------------------------
def direct_deck(corner, device, points):
    polarity = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    lines = [
        f"* jiago lookup check, {device} at corner {corner.name}",
        models.corner_header(corner.process, corner.res, corner.cap).rstrip(),
        f".option temp={corner.temp:g}",
        "",
        f"vds d 0 {polarity * VDS:g}",
    ]
    for index, point in enumerate(points):
        lines += [
            f"vg{index} g{index} 0 {polarity * point.vgs:.6f}",
            f"x{index} d g{index} 0 0 {model} W={WIDTH:g} L={LENGTH:g}",
        ]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op"]
    for index in range(len(points)):
        lines += [f"print @m.x{index}.m{model}[{quantity}]" for quantity in TOLERANCES]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(folder, text):
    """Printed vectors of one batch run, by name."""
    deck = folder / "op.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    assert result.returncode == 0 and not errors, output[-3000:]
    printed = re.findall(r"^(@\S+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)
    return {name: float(value) for name, value in printed}


def direct_figures(values, device, index):
    model = f"sky130_fd_pr__{device}"
    figures = {}
    for quantity in TOLERANCES:
        name = f"@m.x{index}.m{model}[{quantity}]"
        assert name in values, f"{name} was not printed"
        figures[quantity] = values[name]

    # The kit reports cgs and cgd as negative derivatives and a PMOS drain
    # current as negative, while the table stores magnitudes and -cgs, -cgd.
    figures["id"] = abs(figures["id"])
    figures["cgs"] = -figures["cgs"]
    figures["cgd"] = -figures["cgd"]
    return figures


def relative_errors(point, direct):
    errors = {}
    for quantity in TOLERANCES:
        looked_up = getattr(point, f"{quantity}_per_um") * WIDTH
        errors[quantity] = abs(looked_up - direct[quantity]) / abs(direct[quantity])
    return errors


@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
@pytest.mark.parametrize("device", list(DEVICES))
def test_lookup_matches_direct_simulation(corner_tables, corners, tmp_path, corner_name, device):
    require_kit()
    corner = corners.corner(corner_name)
    table = corner_tables(corner_name)

    # Targets inside the table
    low, high = gm_id_range(table, device, LENGTH, VDS, VSB)
    for target in TARGETS:
        assert low < target < high, f"gm/ID {target} is outside {low:.3g} to {high:.3g}"

    points = [table.point(device, LENGTH, VDS, VSB, gm_id=target) for target in TARGETS]
    for point, target in zip(points, TARGETS):
        assert point.gm_id == pytest.approx(target, rel=1e-3)

    values = run_ngspice(tmp_path, direct_deck(corner, device, points))

    failures = []
    for index, (point, target) in enumerate(zip(points, TARGETS)):
        direct = direct_figures(values, device, index)
        for quantity, error in relative_errors(point, direct).items():
            if error > TOLERANCES[quantity]:
                failures.append(f"gm/ID {target:g} (VGS {point.vgs:.4f} V): {quantity} "
                                f"off by {100 * error:.2f} %")
    assert not failures, "\n".join(failures)


# ---------------------------------------------------------------------------
# Derived figures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("device", list(DEVICES))
def test_derived_figures_at_grid_point(corner_tables, device):
    table = corner_tables("tt")
    gate = 0.8
    index = grid_index(table.vgs, gate)
    stored = {quantity: column(table, device, quantity, LENGTH, VDS, VSB)[index]
              for quantity in ("id", "gm", "gds", "cgg")}

    point = table.point(device, LENGTH, VDS, VSB, vgs=gate)

    assert point.id_per_um * table.width == pytest.approx(stored["id"], rel=1e-6)
    assert point.ft == pytest.approx(stored["gm"] / (2 * math.pi * stored["cgg"]), rel=1e-6)
    assert point.gm_ro == pytest.approx(stored["gm"] / stored["gds"], rel=1e-6)


@pytest.mark.parametrize("device", list(DEVICES))
def test_derived_figures_between_grid_points(corner_tables, device):
    point = corner_tables("tt").point(device, 0.45, 0.925, 0.075, gm_id=12)

    assert point.ft == pytest.approx(point.gm_per_um / (2 * math.pi * point.cgg_per_um), rel=1e-12)
    assert point.gm_ro == pytest.approx(point.gm_per_um / point.gds_per_um, rel=1e-12)
    assert point.gm_id == pytest.approx(point.gm_per_um / point.id_per_um, rel=1e-12)


# ---------------------------------------------------------------------------
# Range limits
# ---------------------------------------------------------------------------
BIAS = {"length": LENGTH, "vds": VDS, "vsb": VSB, "gm_id": 12.0}


def ask(table, device, **changes):
    arguments = dict(BIAS, **changes)
    return table.point(device, arguments.pop("length"), arguments.pop("vds"), **arguments)


@pytest.mark.parametrize("device, changes, message", [
    ("nfet_01v8",     {"length": 0.145},             r"L = 0\.145 is outside 0\.15 to 2 "),
    ("nfet_01v8",     {"length": 2.005},             r"L = 2\.005 is outside 0\.15 to 2 "),
    ("pfet_01v8_lvt", {"length": 0.345},             r"L = 0\.345 is outside 0\.35 to 2 "),
    ("pfet_01v8_lvt", {"length": 2.005},             r"L = 2\.005 is outside 0\.35 to 2 "),
    ("nfet_01v8",     {"vds": 0.049},                r"VDS = 0\.049 is outside 0\.05 to 1\.8 "),
    ("nfet_01v8",     {"vds": 1.805},                r"VDS = 1\.805 is outside 0\.05 to 1\.8 "),
    ("pfet_01v8",     {"vsb": -0.001},               r"VSB = -0\.001 is outside 0 to 1\.5 "),
    ("pfet_01v8",     {"vsb": 1.501},                r"VSB = 1\.501 is outside 0 to 1\.5 "),
    ("nfet_01v8_lvt", {"gm_id": None, "vgs": -0.01}, r"VGS = -0\.01 is outside 0 to 1\.8 "),
    ("nfet_01v8_lvt", {"gm_id": None, "vgs": 1.81},  r"VGS = 1\.81 is outside 0 to 1\.8 "),
])
def test_outside_grid_raises(corner_tables, device, changes, message):
    with pytest.raises(LookupRangeError, match=message):
        ask(corner_tables("tt"), device, **changes)


@pytest.mark.parametrize("device, changes", [
    ("nfet_01v8",     {"length": 0.15}),
    ("nfet_01v8",     {"length": 2.0}),
    ("pfet_01v8_lvt", {"length": 0.35}),
    ("pfet_01v8_lvt", {"length": 2.0}),
    ("nfet_01v8",     {"vds": 0.05}),
    ("pfet_01v8",     {"vds": 1.8}),
    ("pfet_01v8",     {"vsb": 1.5}),
    ("nfet_01v8_lvt", {"gm_id": None, "vgs": 0.0}),
    ("nfet_01v8_lvt", {"gm_id": None, "vgs": 1.8}),
])
def test_grid_ends_are_accepted(corner_tables, device, changes):
    point = ask(corner_tables("tt"), device, **changes)
    assert point.id_per_um > 0
    assert point.cgg_per_um > 0


# The VDS grid must stop at the supply of the corner.
@pytest.mark.parametrize("corner_name", [
    "tt",
    "ss_hot",
    "ff_cold",
])
def test_vds_above_supply_raises(corner_tables, corners, corner_name):
    vdd = corners.corner(corner_name).vdd
    with pytest.raises(LookupRangeError, match="VDS"):
        ask(corner_tables(corner_name), "nfet_01v8", vds=vdd + 0.005)


@pytest.mark.parametrize("device", list(DEVICES))
def test_gm_id_limits(corner_tables, device):
    table = corner_tables("tt")
    low, high = gm_id_range(table, device, LENGTH, VDS, VSB)

    with pytest.raises(LookupRangeError, match=r"gm/ID = \S+ is outside"):
        ask(table, device, gm_id=high * 1.001)
    with pytest.raises(LookupRangeError, match=r"gm/ID = \S+ is outside"):
        ask(table, device, gm_id=low * 0.999)

    assert ask(table, device, gm_id=high * 0.999).gm_id == pytest.approx(high, rel=0.01)
    assert ask(table, device, gm_id=low * 1.001).gm_id == pytest.approx(low, rel=0.01)


def test_unknown_device_raises(corner_tables):
    with pytest.raises(LookupRangeError, match="nfet_g5v0d10v5"):
        ask(corner_tables("tt"), "nfet_g5v0d10v5")


@pytest.mark.parametrize("changes", [
    {"gm_id": None},
    {"gm_id": 12.0, "vgs": 0.8},
])
def test_bias_needs_exactly_one_of_gm_id_and_vgs(corner_tables, changes):
    with pytest.raises(ValueError, match="exactly one"):
        ask(corner_tables("tt"), "nfet_01v8", **changes)


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("axis, between, neighbours", [
    ("length", 0.45,  (0.4, 0.5)),
    ("vds",    0.925, (0.9, 0.95)),
    ("vsb",    0.075, (0.0, 0.15)),
])
@pytest.mark.parametrize("device", list(DEVICES))
def test_interpolated_current_lies_between_neighbours(corner_tables, device, axis,
                                                      between, neighbours):
    table = corner_tables("tt")
    middle = ask(table, device, **{axis: between}).id_per_um
    ends = [ask(table, device, **{axis: value}).id_per_um for value in neighbours]

    assert min(ends) <= middle <= max(ends)


# ---------------------------------------------------------------------------
# Current-only lookups
# ---------------------------------------------------------------------------
ON_GRID  = (0.5, 0.9, 0.0)
OFF_GRID = (0.4, 0.33, 0.2)
ROUND_TRIP_MISS = pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="between grid points `gate` interpolates the gate voltage of each slice while "
           "`density` interpolates the current, so the two differ by up to 4 mV in weak "
           "inversion (0.5540 V back for 0.55 V at L 0.4 um, VDS 0.33 V, VSB 0.2 V, tt)")


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("length, vds, vsb", [ON_GRID, OFF_GRID])
def test_density_and_gate_agree_with_point(corner_tables, device, length, vds, vsb):
    """On the grid and between grid points, the current-only lookups give
    what the full operating point gives."""
    table = corner_tables("tt")
    for vgs in (0.55, 0.77, 1.1):
        density = table.density(device, length, vds, vsb, vgs)
        assert density == pytest.approx(table.point(device, length, vds, vsb,
                                                    vgs=vgs).id_per_um, rel=1e-12)
        assert table.gate(device, length, vds, vsb, density) == pytest.approx(
            table.point(device, length, vds, vsb, id_per_um=density).vgs, abs=1e-12)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("length, vds, vsb", [
    ON_GRID, pytest.param(*OFF_GRID, marks=ROUND_TRIP_MISS)])
def test_gate_inverts_density(corner_tables, device, length, vds, vsb):
    table = corner_tables("tt")
    for vgs in (0.55, 0.77, 1.1):
        density = table.density(device, length, vds, vsb, vgs)
        assert table.gate(device, length, vds, vsb, density) == pytest.approx(vgs, abs=1e-3)


def test_current_only_lookups_refuse_the_outside(corner_tables):
    table = corner_tables("tt")
    with pytest.raises(LookupRangeError, match="VDS"):
        table.density("nfet_01v8", 0.5, 3.0, 0.0, 0.8)
    with pytest.raises(LookupRangeError, match="ID/W"):
        table.gate("nfet_01v8", 0.5, 0.9, 0.0, 1.0)


# ---------------------------------------------------------------------------
# Kept look-ups against the plain interpolation
# ---------------------------------------------------------------------------
# The plain interpolation below is the one that `Tables` replaced: numpy
# slices, np.interp and nothing kept. The kept look-ups must give its values
# to the last bit, and of its types.
def plain_bracket(grid, value):
    grid = [float(item) for item in grid]
    upper = bisect.bisect_left(grid, value - EDGE)
    if upper == 0 or abs(grid[upper] - value) <= EDGE:
        return [(upper, 1.0)]
    weight = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
    return [(upper - 1, 1.0 - weight), (upper, weight)]


def plain_slices(table, device, length, vds, vsb):
    for (li, lw), (si, sw), (di, dw) in itertools.product(
            plain_bracket(table.lengths(device), length), plain_bracket(table.vsb, vsb),
            plain_bracket(table.vds, vds)):
        columns = {quantity: table.arrays[f"{device}/{quantity}"][li, si, di, :].astype(float)
                   for quantity in QUANTITIES}
        yield lw * sw * dw, columns


def plain_at_vgs(table, columns, vgs):
    grid = table.vgs.tolist()
    upper = min(max(bisect.bisect_left(grid, vgs), 1), len(grid) - 1)
    lower = upper - 1
    weight = min(max((vgs - grid[lower]) / (grid[upper] - grid[lower]), 0.0), 1.0)
    result = {"vgs": vgs}
    for quantity, values in columns.items():
        first, second = float(values[lower]), float(values[upper])
        if quantity in LOG_QUANTITIES and first > 0 and second > 0:
            result[quantity] = math.exp(math.log(first) * (1 - weight)
                                        + math.log(second) * weight)
        else:
            result[quantity] = first * (1 - weight) + second * weight
    return result


def plain_gate_at_density(table, current, id_per_um):
    current = np.maximum.accumulate(current / table.width)
    return float(np.interp(np.log(id_per_um), np.log(np.maximum(current, 1e-30)), table.vgs))


def plain_gate_at_gm_id(table, columns, gm_id):
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(columns["id"] > 0, columns["gm"] / columns["id"], np.nan)
    peak = int(np.nanargmax(ratio))
    branch = np.minimum.accumulate(np.nan_to_num(ratio[peak:], nan=0.0))
    return float(np.interp(gm_id, branch[::-1], table.vgs[peak:][::-1]))


def plain_point(table, device, length, vds, vsb, gm_id=None, vgs=None, id_per_um=None):
    total = {}
    for weight, columns in plain_slices(table, device, length, vds, vsb):
        if gm_id is not None:
            gate = plain_gate_at_gm_id(table, columns, gm_id)
        elif id_per_um is not None:
            gate = plain_gate_at_density(table, columns["id"], id_per_um)
        else:
            gate = vgs
        for quantity, value in plain_at_vgs(table, columns, gate).items():
            total[quantity] = total.get(quantity, 0.0) + weight * value
    width = table.width
    return {"vgs": total["vgs"], "gm_id": total["gm"] / total["id"],
            "id_per_um": total["id"] / width, "gm_per_um": total["gm"] / width,
            "gds_per_um": total["gds"] / width, "gmbs_per_um": total["gmbs"] / width,
            "cgg_per_um": total["cgg"] / width, "cgs_per_um": total["cgs"] / width,
            "cgd_per_um": total["cgd"] / width, "cdd_per_um": total["cdd"] / width,
            "vth": total["vth"], "vdsat": total["vdsat"]}


def plain_density(table, device, length, vds, vsb, vgs):
    total = 0.0
    for weight, columns in plain_slices(table, device, length, vds, vsb):
        total += weight * plain_at_vgs(table, {"id": columns["id"]}, vgs)["id"]
    return total / table.width


def plain_gate(table, device, length, vds, vsb, id_per_um):
    total = 0.0
    for weight, columns in plain_slices(table, device, length, vds, vsb):
        total += weight * plain_gate_at_density(table, columns["id"], id_per_um)
    return total


def identical(first, second):
    return type(first) is type(second) and (first == second
                                            or (math.isnan(first) and math.isnan(second)))


# lengths, VDS and VSB on the grid, between grid points and at its ends;
# numpy scalars among them, as the sizer passes the grid's own ends
EXACT_LENGTHS = (0.35, 0.45, 2.0)
EXACT_VDS = (0.05, 0.9, 0.925, np.float64(1.2))
EXACT_VSB = (0.0, 0.075, np.float64(0.3))
EXACT_BIASES = [{"gm_id": 8}, {"gm_id": 12.0}, {"gm_id": np.float64(18.0)},
                {"vgs": 0.0}, {"vgs": 0.55}, {"vgs": np.float64(0.805)}, {"vgs": 1.8},
                {"id_per_um": 2e-7}, {"id_per_um": 3e-6}, {"id_per_um": np.float64(4e-5)}]


@pytest.mark.parametrize("device", list(DEVICES))
def test_kept_point_gives_the_plain_interpolation(corner_tables, device):
    source = corner_tables("tt")
    table = Tables({"meta": source.meta, "arrays": source.arrays})
    compared, outside = 0, 0
    for length, vds, vsb, bias in itertools.product(EXACT_LENGTHS, EXACT_VDS, EXACT_VSB,
                                                    EXACT_BIASES):
        try:
            point = table.point(device, length, vds, vsb, **bias)
        except LookupRangeError:
            outside += 1
            continue
        expected = plain_point(table, device, length, vds, vsb, **bias)

        # asked twice, the kept point is the same
        assert table.point(device, length, vds, vsb, **bias) is point
        for name, value in expected.items():
            assert identical(getattr(point, name), value), (
                f"{device} L {length} VDS {vds!r} VSB {vsb!r} {bias}: {name} "
                f"{getattr(point, name)!r}, plainly {value!r}")
        compared += 1
    assert compared >= 3 * outside


@pytest.mark.parametrize("device", list(DEVICES))
def test_kept_current_lookups_give_the_plain_interpolation(corner_tables, device):
    source = corner_tables("tt")
    table = Tables({"meta": source.meta, "arrays": source.arrays})
    for length, vds, vsb in itertools.product(EXACT_LENGTHS, EXACT_VDS, EXACT_VSB):
        for vgs in (0.0, 0.55, np.float64(0.805), 1.8):
            density = table.density(device, length, vds, vsb, vgs)
            assert identical(density, plain_density(table, device, length, vds, vsb, vgs))
            assert identical(table.density(device, length, vds, vsb, vgs), density)

            # the gate back at that density, where the swept current reaches it
            if vgs in (0.0, 1.8):
                continue
            gate = table.gate(device, length, vds, vsb, density)
            assert identical(gate, plain_gate(table, device, length, vds, vsb, density))
            assert identical(table.gate(device, length, vds, vsb, density), gate)


def test_list_interpolation_is_np_interp():
    generator = np.random.default_rng(21)
    for _ in range(200):
        size = int(generator.integers(2, 40))
        # rising with flat runs, as the running maximum of a current makes
        steps = generator.random(size) * (generator.random(size) > 0.3)
        xp = np.cumsum(steps) - 0.5 * size * generator.random()
        fp = generator.normal(size=size)
        inside = generator.uniform(xp[0], xp[-1], 20)
        for x in [*inside, *xp, xp[0] - 1.0, xp[-1] + 1.0]:
            assert identical(_interpolate(float(x), xp.tolist(), fp.tolist()),
                             float(np.interp(x, xp, fp)))
