# ===========================================================================
# test_guard_ring.py
# Guard-ring check on small drawn rings and on the built input pair
# ===========================================================================
import gdstk
import pytest

from jiago import cli, sizing
from jiago.checks.guard_ring import (Declared, GuardRingError, check_cell, check_folder,
                                     declarations, declared_ring)
from jiago.layout.layers import layer
from jiago.layout.primitives import Drawing, guard_ring

GUARDED = (0.0, 0.0, 4.0, 3.0)
WIDTH   = 0.41
PITCH   = 0.5
GRID_UM = 0.005


def drawn_ring(kind="p", name="ringed"):
    """A device inside a guard ring drawn by the project's own primitive."""
    cell = gdstk.Cell(name)
    drawing = Drawing(cell)
    drawing.rect("diff", 1.0, 1.0, 3.0, 2.0)
    ring = guard_ring(drawing, GUARDED, width=WIDTH, pitch=PITCH, kind=kind)
    return cell, ring


def declared(ring, cell="ringed", kind="p"):
    return Declared(cell, "guard", kind, ring.width, PITCH, ring.inner)


def cut_out(cell, name, box):
    """Take a box out of every shape of one layer."""
    target = layer(name)
    hit = [polygon for polygon in cell.polygons
           if (polygon.layer, polygon.datatype) == target.pair]
    cell.remove(*hit)
    cell.add(*gdstk.boolean(hit, gdstk.rectangle(box[:2], box[2:]), "not",
                            layer=target.layer, datatype=target.datatype))


def drop_layer(cell, name):
    target = layer(name)
    cell.remove(*[polygon for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == target.pair])


def write(folder, *cells, stem=None):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    path = folder / f"{stem or cells[0].name}.gds"
    library.write_gds(str(path))
    return path


def faults(verdicts):
    return [fault for verdict in verdicts for fault in verdict.faults]


# ---------------------------------------------------------------------------
# Closed rings
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["p", "n"])
def test_closed_ring_passes(tmp_path, kind):
    cell, ring = drawn_ring(kind)
    verdicts = check_cell(write(tmp_path, cell), "ringed", [declared(ring, kind=kind)])
    assert [verdict.faults for verdict in verdicts] == [[]]


def test_ring_of_hand_drawn_rectangles_passes(tmp_path):
    cell, ring = drawn_ring()
    x0, y0, x1, y1 = ring.outer
    drop_layer(cell, "tap")
    drawing = Drawing(cell)
    drawing.rect("tap", x0, y0, x1, y1)
    cut_out(cell, "tap", ring.inner)
    assert not faults(check_cell(write(tmp_path, cell), "ringed", [declared(ring)]))


# ---------------------------------------------------------------------------
# Gaps and thin sides
# ---------------------------------------------------------------------------
def test_one_grid_gap_in_tap_fails_at_its_place(tmp_path):
    cell, ring = drawn_ring()
    cut_out(cell, "tap", (2.0, -WIDTH, 2.0 + GRID_UM, 0.0))
    found = faults(check_cell(write(tmp_path, cell), "ringed", [declared(ring)]))
    assert "gap in tap at x 2.000 to 2.005, y -0.410 to 0.000 um" in found


@pytest.mark.parametrize("name", ["tap", "li1", "met1"])
def test_gap_in_each_frame_fails(tmp_path, name):
    cell, ring = drawn_ring()
    cut_out(cell, name, (-WIDTH, 1.0, 0.0, 1.0 + GRID_UM))
    found = faults(check_cell(write(tmp_path, cell), "ringed", [declared(ring)]))
    assert any(fault.startswith(f"gap in {name} at x ") and "y 1.000 to 1.005 um" in fault
               for fault in found), found


def test_one_grid_thin_side_fails_and_is_no_gap(tmp_path):
    cell, ring = drawn_ring()
    x1 = ring.outer[2]
    cut_out(cell, "tap", (x1 - GRID_UM, 0.0, x1, 3.0))
    found = faults(check_cell(write(tmp_path, cell), "ringed", [declared(ring)]))
    assert found == ["tap 0.405 um wide on the right side, under 0.410 um, "
                     "at x 4.405 to 4.410, y 0.000 to 3.000 um"]


def test_one_grid_thin_inner_edge_fails(tmp_path):
    cell, ring = drawn_ring()
    cut_out(cell, "tap", (0.0, 3.0, 4.0, 3.0 + GRID_UM))
    found = faults(check_cell(write(tmp_path, cell), "ringed", [declared(ring)]))
    assert found == ["tap 0.405 um wide on the top side, under 0.410 um, "
                     "at x 0.000 to 4.000, y 3.000 to 3.005 um"]


def test_missing_contact_fails(tmp_path):
    cell, ring = drawn_ring()
    target = layer("licon1").pair
    bottom = sorted((polygon for polygon in cell.polygons
                     if (polygon.layer, polygon.datatype) == target
                     and polygon.bounding_box()[1][1] < 0),
                    key=lambda polygon: polygon.bounding_box()[0][0])
    cell.remove(bottom[len(bottom) // 2])
    found = faults(check_cell(write(tmp_path, cell), "ringed", [declared(ring)]))
    assert len(found) == 1 and found[0].startswith("licon1 missing on the bottom side between x")


# ---------------------------------------------------------------------------
# Missing cells, layers and rings
# ---------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    _, ring = drawn_ring()
    found = faults(check_folder(tmp_path, {"ringed": [declared(ring)]}))
    assert found == [f"no GDS at {tmp_path / 'ringed.gds'}"]


def test_missing_cell_fails(tmp_path):
    cell, ring = drawn_ring(name="other")
    path = write(tmp_path, cell, stem="ringed")
    assert faults(check_cell(path, "ringed", [declared(ring)])) == [f"no cell ringed in {path}"]


@pytest.mark.parametrize("name, said", [
    ("tap",    "ring not found: no tap in its band"),
    ("licon1", "no licon1 on the ring at x -0.410 to 4.410, y -0.410 to 3.410 um"),
    ("li1",    "no li1 frame on the ring at x -0.370 to 4.370, y -0.370 to 3.370 um"),
    ("mcon",   "no mcon on the ring"),
    ("met1",   "no met1 frame on the ring at x -0.350 to 4.350"),
    ("psdm",   "psdm missing over the tap"),
])
def test_missing_layer_fails(tmp_path, name, said):
    cell, ring = drawn_ring()
    drop_layer(cell, name)
    found = faults(check_cell(write(tmp_path, cell), "ringed", [declared(ring)]))
    assert any(fault.startswith(said) for fault in found), found


def test_n_ring_without_nwell_fails(tmp_path):
    cell, ring = drawn_ring("n")
    drop_layer(cell, "nwell")
    found = faults(check_cell(write(tmp_path, cell), "ringed", [declared(ring, kind="n")]))
    assert found == ["nwell missing over the tap at x -0.410 to 4.410, y -0.410 to 3.410 um"]


def test_cell_without_expected_ring_fails(tmp_path):
    _, ring = drawn_ring()
    bare = gdstk.Cell("ringed")
    Drawing(bare).rect("diff", 1.0, 1.0, 3.0, 2.0)
    found = faults(check_cell(write(tmp_path, bare), "ringed", [declared(ring)]))
    assert found == ["ring not found: no tap in its band at x -0.410 to 4.410, "
                     "y -0.410 to 3.410 um"]


def test_misplaced_ring_is_not_found(tmp_path):
    cell, ring = drawn_ring()
    moved = Declared("ringed", "guard", "p", WIDTH, PITCH, (10.0, 10.0, 14.0, 13.0))
    found = faults(check_cell(write(tmp_path, cell), "ringed", [moved]))
    assert found[0].startswith("ring not found")
    assert found[1] == "tap ring not declared at x -0.410 to 4.410, y -0.410 to 3.410 um"


def test_gds_without_declaration_fails(tmp_path):
    cell, _ = drawn_ring()
    write(tmp_path, cell)
    assert faults(check_folder(tmp_path, {})) == ["no generator declares its guard rings"]


def test_cell_declared_without_ring_passes_when_none_drawn(tmp_path):
    bare = gdstk.Cell("plain")
    Drawing(bare).rect("diff", 1.0, 1.0, 3.0, 2.0)
    write(tmp_path, bare)
    verdicts = check_folder(tmp_path, {"plain": []})
    assert [(verdict.ring, verdict.faults) for verdict in verdicts] == [("", [])]


@pytest.mark.parametrize("entry", [
    {"name": "guard", "kind": "x", "width": 0.41, "pitch": 0.5, "guards": [0, 0, 1, 1]},
    {"name": "guard", "kind": "p", "width": 0.41, "pitch": 0.5, "guards": [0, 0, 1]},
    {"name": "guard", "kind": "p", "width": 0.41, "guards": [0, 0, 1, 1]},
])
def test_bad_declaration_is_refused(entry):
    with pytest.raises(GuardRingError):
        declared_ring("ringed", entry)


# ---------------------------------------------------------------------------
# Built input pair
# ---------------------------------------------------------------------------
def test_generators_declare_the_input_pair_ring(default_sizing_path):
    rings = declarations(sizing.load(default_sizing_path))
    assert [(ring.name, ring.kind, ring.width) for ring in rings["input_pair"]] == \
        [("guard", "p", 0.41)]


def test_built_input_pair_passes(default_sizing_path, tmp_path, capsys):
    assert cli.main(["layout", "--sizing", str(default_sizing_path), "--out", str(tmp_path)]) == 0
    capsys.readouterr()
    code = cli.main(["check-guard-ring", "--sizing", str(default_sizing_path),
                     "--gds", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, lines
    assert ["input_pair", "guard", "p", "0.410", "um", "pass"] in [line.split() for line in lines]
    cells = len(list(tmp_path.glob("*.gds")))
    assert lines[-1].startswith(f"check-guard-ring: 1 ring in {cells} cells, 0 failed")
    assert lines[-1].endswith(": PASS")


def test_missing_folder_fails(default_sizing_path, tmp_path, capsys):
    code = cli.main(["check-guard-ring", "--sizing", str(default_sizing_path),
                     "--gds", str(tmp_path / "absent")])
    assert code == 1
    assert "FAIL: no layout folder" in capsys.readouterr().out


def test_empty_folder_fails(default_sizing_path, tmp_path, capsys):
    code = cli.main(["check-guard-ring", "--sizing", str(default_sizing_path),
                     "--gds", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 1
    assert "FAIL: no GDS at" in out
