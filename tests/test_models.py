# ===========================================================================
# test_models.py
# Kit model loading for ngspice decks
# ===========================================================================
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jiago.kit import KitError
from jiago.spice import models
from jiago.spice.models import ModelError

# Nominal passive files of a section and their high replacements
NOMINAL_TO_HIGH = {
    "continuous/parameters_res_nom.spice":        "continuous/parameters_res_high.spice",
    "continuous/parameters_cap_nom.spice":        "continuous/parameters_cap_high.spice",
    "rescap/res_typical__cap_typical.spice":      "rescap/res_high__cap_high.spice",
    "rescap/res_typical__cap_typical__lin.spice": "rescap/res_high__cap_high__lin.spice",
}


# ---------------------------------------------------------------------------
# Kit library
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; set it to the kit install and run `make tables`")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; install the kit and run `make tables`")
    return path


def section_includes(library, process):
    """Files a section of the kit library includes, relative to the library."""
    names, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return names
        elif inside and words[:1] == [".include"]:
            names.append(words[1].strip("'\""))
    raise AssertionError(f"no section {process} in {library}")


def header_includes(header):
    return [line.split(maxsplit=1)[1] for line in header.splitlines()
            if line.startswith(".include")]


def fake_kit(root, library_text):
    combined = root / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    if library_text is not None:
        (combined / "sky130.lib.spice").write_text(library_text)
    return root


# ---------------------------------------------------------------------------
# Corner header
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_header_includes_section_files(library, process):
    included = header_includes(models.corner_header(process))
    expected = [str(library.parent / name) for name in section_includes(library, process)]

    assert included == expected
    for name in included:
        assert Path(name).is_absolute()
        assert Path(name).is_file(), name


def test_header_keeps_section_parameters(library):
    parameters = [line for line in models.corner_header("tt").splitlines()
                  if line.startswith(".param")]
    assert ".param MC_MM_SWITCH=0" in parameters
    assert ".param mismatch_factor=1" in parameters


def test_high_passives_swap_files(library):
    included = header_includes(models.corner_header("ss", "high", "high"))
    expected = [str(library.parent / NOMINAL_TO_HIGH.get(name, name))
                for name in section_includes(library, "ss")]

    assert included == expected
    assert not [name for name in included if "_nom" in name or "typical" in name]
    assert all(Path(name).is_file() for name in included)


def test_low_passives_swap_files(library):
    included = header_includes(models.corner_header("ff", "low", "low"))
    assert str(library.parent / "continuous/parameters_res_low.spice") in included
    assert str(library.parent / "continuous/parameters_cap_low.spice") in included
    assert str(library.parent / "rescap/res_low__cap_low__lin.spice") in included
    assert not [name for name in included if "_nom" in name or "typical" in name]


# ---------------------------------------------------------------------------
# Refused corners
# ---------------------------------------------------------------------------
def test_unknown_process_raises(library):
    with pytest.raises(ModelError, match="'xx' is not a section"):
        models.corner_header("xx")
    with pytest.raises(ModelError, match="'xx' is not a section"):
        models.library_line("xx")


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        models.corner_header("tt", kit_name="nokit")
    with pytest.raises(KitError, match="nokit"):
        models.library_line("tt", kit_name="nokit")


@pytest.mark.parametrize("res, cap", [("medium", "nominal"), ("nominal", "medium")])
def test_unknown_passive_corner_raises(library, res, cap):
    with pytest.raises(ModelError, match="medium"):
        models.corner_header("tt", res, cap)


def test_kit_without_library_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, None)))
    with pytest.raises(ModelError, match="sky130.lib.spice is missing"):
        models.corner_header("tt")


def test_section_naming_absent_file_raises(monkeypatch, tmp_path):
    text = ".lib tt\n.include continuous/absent.spice\n.endl tt\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text)))
    with pytest.raises(ModelError, match="absent.spice"):
        models.corner_header("tt")


def test_unterminated_section_raises(monkeypatch, tmp_path):
    text = ".lib tt\n.param corner_factor=1\n"
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text)))
    with pytest.raises(ModelError, match="tt"):
        models.corner_header("tt")


# ---------------------------------------------------------------------------
# Library line against direct includes
# ---------------------------------------------------------------------------
OP_QUANTITIES = ("id", "gm")


def op_deck(models_text, title):
    device = "@m.xn.msky130_fd_pr__nfet_01v8"
    return "\n".join([
        f"* {title}",
        models_text.rstrip(),
        ".option temp=27",
        "",
        "vgs g 0 0.8",
        "vds d 0 0.9",
        "xn d g 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "op",
        *[f"print {device}[{quantity}]" for quantity in OP_QUANTITIES],
        "quit",
        ".endc",
        ".end",
        "",
    ])


def test_library_line_and_header_agree(library, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    decks = {
        "library": op_deck(models.library_line("tt"), "nfet_01v8 through the kit library"),
        "header":  op_deck(models.corner_header("tt"), "nfet_01v8 through direct includes"),
    }

    # Both runs start together, as the library one takes about 9 s.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    runs = {}
    for name, text in decks.items():
        folder = tmp_path / name
        folder.mkdir()
        (folder / "op.sp").write_text(text)
        runs[name] = subprocess.Popen(["ngspice", "-b", "op.sp"], cwd=folder, text=True,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                      env=environment)

    results = {}
    for name, run in runs.items():
        output, _ = run.communicate(timeout=120)
        assert run.returncode == 0, output[-3000:]
        printed = dict(re.findall(r"^@\S+\[(\w+)\]\s*=\s*(\S+)\s*$", output, re.MULTILINE))
        assert sorted(printed) == sorted(OP_QUANTITIES), output[-3000:]
        results[name] = {quantity: float(value) for quantity, value in printed.items()}

    for quantity in OP_QUANTITIES:
        assert results["header"][quantity] == pytest.approx(results["library"][quantity],
                                                            rel=1e-6)
    assert results["header"]["id"] > 1e-6


def test_start_up_lines_of_the_kit(pdk_root):
    assert models.start_up_lines() == ["set ngbehavior=hsa", "set ng_nomodcheck"]


def test_missing_start_up_file_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(models.ModelError, match="start-up file .* is missing"):
        models.start_up_lines()
