# ===========================================================================
# test_tables.py
# gm/ID sweep deck, corner choice and table storage
# ===========================================================================
import json
import os
import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

import numpy as np
import pytest

from jiago import spec, tables
from jiago.spice import models
from jiago.tables import TableError

REPOSITORY = Path(__file__).resolve().parent.parent
TABLES     = REPOSITORY / "build" / "tables"
SPEC       = REPOSITORY / "specs" / "cds_amp.toml"

LENGTHS = (0.15, 0.18, 0.25, 0.3, 0.35, 0.4, 0.5, 0.75, 1.0, 2.0)
SHORTEST = {
    "nfet_01v8":     0.15,
    "pfet_01v8":     0.15,
    "nfet_01v8_lvt": 0.15,
    "pfet_01v8_lvt": 0.35,
}
VSB_VALUES = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5)


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def table_path(corner):
    path = TABLES / f"{corner}.npz"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables` first")
    return path


@pytest.fixture(scope="module")
def corners():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        pytest.fail("PDK_ROOT is not set to an installed kit; set it and run `make tables`")
    return spec.load(SPEC)


def expected_lengths(device):
    return [length for length in LENGTHS if length >= SHORTEST[device]]


def tiny_table():
    """A table of one device on a 2 x 2 x 2 x 3 grid."""
    meta = {
        "format": tables.FORMAT_VERSION,
        "corner": {"name": "tiny", "process": "tt", "vdd": 1.8, "temp": 27.0,
                   "res": "nominal", "cap": "nominal"},
        "kit_library": "sky130.lib.spice",
        "finger_width": 5.0,
        "vsb": [0.0, 0.15],
        "vds": [0.05, 0.1],
        "vgs": [0.0, 0.01, 0.02],
        "devices": {"nfet_01v8": {"polarity": 1, "lengths": [0.4, 0.5]}},
    }
    generator = np.random.default_rng(130)
    arrays = {f"nfet_01v8/{quantity}": generator.random((2, 2, 2, 3)).astype(np.float32)
              for quantity in tables.QUANTITIES}
    return {"meta": meta, "arrays": arrays}


def saved(table, folder, name="tiny.npz"):
    path = folder / name
    tables.save(table, path)
    return path


# ---------------------------------------------------------------------------
# Sweep deck
# ---------------------------------------------------------------------------
def deck_lines(corner):
    return tables.deck(corner).splitlines()


def sweeps(lines):
    return [line.split() for line in lines if line.startswith("dc ")]


def test_deck_loads_library_once(corners):
    lines = deck_lines(corners.corner("tt"))
    libraries = [line for line in lines if line.startswith(".lib")]

    assert libraries == [models.library_line("tt").strip()]
    assert libraries[0].split()[-1] == "tt"
    assert not [line for line in lines if line.startswith(".include")]


def test_deck_instances_every_device_and_length(corners):
    lines = deck_lines(corners.corner("tt"))
    instances = [line.split() for line in lines if line.startswith("x")]
    placed = sorted((words[5], words[7]) for words in instances)
    expected = sorted((f"sky130_fd_pr__{device}", f"L={length:g}")
                      for device in SHORTEST for length in expected_lengths(device))

    assert len(instances) == 3 * 10 + 6
    assert placed == expected
    assert all(words[6] == "W=5" for words in instances)


@pytest.mark.parametrize("corner_name, temp", [("tt", 27), ("ss_hot", 85), ("ff_cold", -20)])
def test_deck_sets_corner_temperature(corners, corner_name, temp):
    options = [line for line in deck_lines(corners.corner(corner_name))
               if line.startswith(".option temp=")]
    assert len(options) == 1
    assert float(options[0].partition("=")[2]) == temp


def test_deck_sweeps_every_body_bias(corners):
    lines = deck_lines(corners.corner("tt"))
    biases = [float(line.split("=")[-1]) for line in lines if line.startswith("alter vbn dc")]

    assert len(sweeps(lines)) == len(VSB_VALUES)
    assert biases == list(VSB_VALUES)
    assert "set num_threads=1" in lines


# The VDS sweep must end on its last step at or below the corner supply.
@pytest.mark.parametrize("corner_name", [
    "tt",
    "ss_hot",
    "ff_cold",
])
def test_deck_sweep_stops_at_supply(corners, corner_name):
    corner = corners.corner(corner_name)
    for words in sweeps(deck_lines(corner)):
        vgs_start, vgs_stop, vds_start, vds_stop = (float(words[index]) for index in (2, 3, 6, 7))
        assert (vgs_start, vds_start) == (0.0, 0.05)
        assert vgs_stop == pytest.approx(corner.vdd)
        assert corner.vdd - 0.05 < vds_stop <= corner.vdd + 1e-9


# ---------------------------------------------------------------------------
# Corner choice
# ---------------------------------------------------------------------------
def test_spec_corners_by_default(corners):
    chosen = tables.choose_corners(corners)
    assert [corner.name for corner in chosen] == ["tt", "ss_hot", "ff_cold"]
    assert chosen == list(corners.corners)


def test_named_crossing_is_chosen(corners):
    chosen = tables.choose_corners(corners, ["ss_cold", "tt"])
    assert chosen == [tables.CROSSINGS["ss_cold"], corners.corner("tt")]
    assert (chosen[0].process, chosen[0].vdd, chosen[0].temp) == ("ss", 1.62, -20)


def test_unknown_corner_raises(corners):
    with pytest.raises(TableError, match="'nosuch'.*ss_cold"):
        tables.choose_corners(corners, ["tt", "nosuch"])


# ---------------------------------------------------------------------------
# Built tables
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner_name", ["tt", "ss_hot", "ff_cold"])
def test_built_table_matches_spec_corner(corners, corner_name):
    corner = corners.corner(corner_name)
    table = tables.load(table_path(corner_name))
    meta, arrays = table["meta"], table["arrays"]
    vgs = np.array(meta["vgs"])
    vds = np.array(meta["vds"])

    # Corner and grid
    assert meta["corner"] == corner.__dict__
    assert meta["finger_width"] == 5.0
    assert meta["vsb"] == list(VSB_VALUES)
    assert vgs[0] == 0.0 and vgs[-1] == pytest.approx(corner.vdd)
    assert np.allclose(np.diff(vgs), 0.01)
    assert vds[0] == 0.05
    assert np.allclose(np.diff(vds), 0.05)
    for device in SHORTEST:
        assert meta["devices"][device]["lengths"] == expected_lengths(device)

    # Stored signs
    for device in SHORTEST:
        for quantity in ("id", "vth", "vdsat"):
            assert arrays[f"{device}/{quantity}"].min() >= 0, f"{device}/{quantity}"
        for quantity in ("cgg", "cgs"):
            assert arrays[f"{device}/{quantity}"].min() > 0, f"{device}/{quantity}"


# ---------------------------------------------------------------------------
# Storage
# ---------------------------------------------------------------------------
def test_round_trip(tmp_path):
    table = tiny_table()
    loaded = tables.load(saved(table, tmp_path))

    assert loaded["meta"] == table["meta"]
    assert sorted(loaded["arrays"]) == sorted(table["arrays"])
    for name, values in table["arrays"].items():
        assert np.array_equal(loaded["arrays"][name], values)


def test_missing_table_names_path_and_make(tmp_path):
    path = tmp_path / "absent.npz"
    with pytest.raises(TableError, match="make tables") as error:
        tables.load(path)
    assert str(path) in str(error.value)


def test_truncated_table_raises(tmp_path):
    source = table_path("tt")
    half = source.stat().st_size // 2
    path = tmp_path / "tt.npz"
    with source.open("rb") as handle:
        path.write_bytes(handle.read(half))

    with pytest.raises(TableError, match="not a readable gm/ID table"):
        tables.load(path)


@pytest.mark.parametrize("content", [
    np.random.default_rng(7).bytes(4096),
    b"",
    b"PK\x03\x04" + bytes(60),
])
def test_unreadable_bytes_raise(tmp_path, content):
    path = tmp_path / "garbled.npz"
    path.write_bytes(content)
    with pytest.raises(TableError, match="garbled.npz"):
        tables.load(path)


@pytest.mark.parametrize("format_number", [tables.FORMAT_VERSION - 1, tables.FORMAT_VERSION + 1,
                                           None])
def test_other_format_raises(tmp_path, format_number):
    table = tiny_table()
    table["meta"]["format"] = format_number
    with pytest.raises(TableError, match="table format"):
        tables.load(saved(table, tmp_path))


def test_missing_array_raises(tmp_path):
    table = tiny_table()
    del table["arrays"]["nfet_01v8/cgd"]
    with pytest.raises(TableError, match="nfet_01v8/cgd is missing"):
        tables.load(saved(table, tmp_path))


def test_misshapen_array_raises(tmp_path):
    table = tiny_table()
    table["arrays"]["nfet_01v8/gm"] = table["arrays"]["nfet_01v8/gm"][:, :, :, :2]
    with pytest.raises(TableError, match="nfet_01v8/gm is missing or misshapen"):
        tables.load(saved(table, tmp_path))


def test_missing_meta_raises(tmp_path):
    path = tmp_path / "bare.npz"
    np.savez_compressed(path, **{"nfet_01v8__id": np.zeros(3)})
    with pytest.raises(TableError, match="not a readable gm/ID table"):
        tables.load(path)


def test_meta_not_json_raises(tmp_path):
    path = tmp_path / "text.npz"
    np.savez_compressed(path, meta=np.array("format = 1"))
    with pytest.raises(TableError, match="not a readable gm/ID table"):
        tables.load(path)


# Writing 0xff over the first byte of a member starts a deflate block of the
# reserved type, so zlib rejects the member while the archive index stays intact.
def test_damaged_member_raises(tmp_path):
    path = saved(tiny_table(), tmp_path)
    with zipfile.ZipFile(path) as archive:
        offset = archive.getinfo("nfet_01v8__id.npy").header_offset
    data = bytearray(path.read_bytes())
    name_length = int.from_bytes(data[offset + 26:offset + 28], "little")
    extra_length = int.from_bytes(data[offset + 28:offset + 30], "little")
    data[offset + 30 + name_length + extra_length] = 0xFF
    path.write_bytes(bytes(data))

    with pytest.raises(TableError):
        tables.load(path)


@pytest.mark.parametrize("key", ["vsb", "vds", "vgs"])
def test_meta_without_grid_raises(tmp_path, key):
    table = tiny_table()
    del table["meta"][key]
    with pytest.raises(TableError, match=key):
        tables.load(saved(table, tmp_path))


def test_meta_without_devices_raises(tmp_path):
    table = tiny_table()
    del table["meta"]["devices"]
    with pytest.raises(TableError, match="devices"):
        tables.load(saved(table, tmp_path))


def test_meta_not_object_raises(tmp_path):
    path = tmp_path / "list.npz"
    np.savez_compressed(path, meta=np.array(json.dumps([1, 2])))
    with pytest.raises(TableError):
        tables.load(path)


# ---------------------------------------------------------------------------
# Uncompressed copy
# ---------------------------------------------------------------------------
def archived(path):
    """Meta and arrays straight from the compressed archive."""
    with np.load(path, allow_pickle=False) as data:
        meta = json.loads(str(data["meta"]))
        arrays = {name.replace("__", "/"): data[name] for name in data.files if name != "meta"}
    return meta, arrays


def assert_as_archived(loaded, path):
    meta, arrays = archived(path)
    assert loaded["meta"] == meta
    assert sorted(loaded["arrays"]) == sorted(arrays)
    for name, values in arrays.items():
        assert loaded["arrays"][name].dtype == values.dtype, name
        assert np.array_equal(loaded["arrays"][name], values), name


def test_built_table_copy_matches_archive():
    path = table_path("tt")
    assert_as_archived(tables.load(path), path)
    assert tables.unpacked_folder(path).is_dir()


def test_save_writes_the_copy(tmp_path):
    path = saved(tiny_table(), tmp_path)
    folder = tables.unpacked_folder(path)
    assert folder == tmp_path / "tiny.arrays"
    assert sorted(item.name for item in folder.iterdir()) == sorted(
        ["index.json", "meta.npy"] + [f"nfet_01v8__{quantity}.npy"
                                      for quantity in tables.QUANTITIES])
    assert_as_archived(tables.load(path), path)


def test_missing_copy_is_written(tmp_path):
    path = saved(tiny_table(), tmp_path)
    shutil.rmtree(tables.unpacked_folder(path))

    assert_as_archived(tables.load(path), path)
    assert tables.unpacked_folder(path).is_dir()


def test_copy_of_an_older_archive_is_written_again(tmp_path):
    path = saved(tiny_table(), tmp_path)
    newer = tiny_table()
    newer["arrays"]["nfet_01v8/gm"] = newer["arrays"]["nfet_01v8/gm"] * 2
    arrays = {name.replace("/", "__"): values for name, values in newer["arrays"].items()}
    np.savez_compressed(path, meta=np.array(json.dumps(newer["meta"])), **arrays)

    loaded = tables.load(path)
    assert np.array_equal(loaded["arrays"]["nfet_01v8/gm"], newer["arrays"]["nfet_01v8/gm"])
    assert_as_archived(loaded, path)


def test_truncated_copy_is_written_again(tmp_path):
    path = saved(tiny_table(), tmp_path)
    member = tables.unpacked_folder(path) / "nfet_01v8__cgd.npy"
    size = member.stat().st_size
    member.write_bytes(member.read_bytes()[:size // 2])

    assert_as_archived(tables.load(path), path)
    assert member.stat().st_size == size


# A header overwritten in place keeps the listed size, so the index alone
# cannot tell; reading it fails, and the copy is written again.
def test_garbled_copy_is_written_again(tmp_path):
    path = saved(tiny_table(), tmp_path)
    member = tables.unpacked_folder(path) / "nfet_01v8__id.npy"
    data = bytearray(member.read_bytes())
    data[:16] = bytes(16)
    member.write_bytes(bytes(data))

    assert_as_archived(tables.load(path), path)


def test_copy_that_cannot_be_written_names_make_tables(tmp_path):
    path = saved(tiny_table(), tmp_path)
    folder = tables.unpacked_folder(path)
    shutil.rmtree(folder)
    folder.write_text("in the way")

    with pytest.raises(TableError, match=r"cannot write the uncompressed copy.*`make tables`"):
        tables.load(path)


def test_linked_archive_is_read_through_the_copy_beside_it(tmp_path):
    built = tmp_path / "built"
    built.mkdir()
    path = saved(tiny_table(), built)
    link = tmp_path / "tiny.npz"
    link.symlink_to(path)

    assert_as_archived(tables.load(link), path)
    assert tables.unpacked_folder(link) == built / "tiny.arrays"
    assert not (tmp_path / "tiny.arrays").exists()


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"],                                      "nokit"),
    (["--corner", "nosuch"],                                  "nosuch"),
    (["--spec", "tests/cases/spec_garbled.toml"],             "not valid TOML"),
    (["--spec", "tests/cases/tables_absent_spec.toml"],       "not found"),
])
def test_cli_refuses_bad_input(tmp_path, arguments, message):
    out = tmp_path / "tables"
    result = subprocess.run([sys.executable, "-m", "jiago.cli", "tables", *arguments,
                             "--out", str(out)],
                            cwd=REPOSITORY, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []
