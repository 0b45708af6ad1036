# ===========================================================================
# test_raw.py
# Binary raw reader on a resistor divider
# ===========================================================================
import os
import shutil
import subprocess

import numpy as np
import pytest

from jiago.spice import raw
from jiago.spice.raw import RawError

DIVIDER = """\
* jiago raw reader check, 1k over 3k divider
v1 in 0 0
r1 in out 1k
r2 out 0 3k
.control
set num_threads=1
set filetype=binary
dc v1 0 2 0.5
write divider.raw
set filetype=ascii
write divider_ascii.raw
quit
.endc
.end
"""


# ---------------------------------------------------------------------------
# Divider run
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("divider")
    (folder / "divider.sp").write_text(DIVIDER)
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


@pytest.fixture
def divider_bytes(divider):
    return (divider / "divider.raw").read_bytes()


def rewritten(tmp_path, data, old, new):
    assert data.count(old) == 1, old
    path = tmp_path / "edited.raw"
    path.write_bytes(data.replace(old, new))
    return path


def test_divider_values(divider):
    vectors = raw.read(divider / "divider.raw")

    assert np.allclose(vectors["v(in)"], [0.0, 0.5, 1.0, 1.5, 2.0])
    assert vectors["v(out)"][-1] == pytest.approx(1.5, rel=1e-12)
    assert np.allclose(vectors["v(out)"], 0.75 * vectors["v(in)"], rtol=1e-12, atol=0)
    assert vectors["i(v1)"][-1] == pytest.approx(-2.0 / 4000, rel=1e-12)


# ---------------------------------------------------------------------------
# Damaged files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cut", [8, 1])
def test_truncated_file_raises(tmp_path, divider_bytes, cut):
    path = tmp_path / "short.raw"
    path.write_bytes(divider_bytes[:-cut])
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


def test_extra_point_announced_raises(tmp_path, divider_bytes):
    path = rewritten(tmp_path, divider_bytes, b"No. Points: 5", b"No. Points: 6")
    with pytest.raises(RawError, match="truncated"):
        raw.read(path)


def test_ascii_file_raises(divider):
    with pytest.raises(RawError, match="no binary section"):
        raw.read(divider / "divider_ascii.raw")


def test_header_only_raises(tmp_path, divider_bytes):
    path = tmp_path / "header.raw"
    path.write_bytes(divider_bytes[:divider_bytes.find(b"Binary:")])
    with pytest.raises(RawError, match="no binary section"):
        raw.read(path)


def test_missing_file_raises(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawError, match="not found") as error:
        raw.read(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("announced", [3, 5])
def test_variable_count_mismatch_raises(tmp_path, divider_bytes, announced):
    path = rewritten(tmp_path, divider_bytes, b"No. Variables: 4",
                     f"No. Variables: {announced}".encode())
    with pytest.raises(RawError, match=f"4 variables listed, {announced} announced"):
        raw.read(path)


def test_unreadable_variable_count_raises(tmp_path, divider_bytes):
    path = rewritten(tmp_path, divider_bytes, b"No. Variables: 4", b"No. Variables: four")
    with pytest.raises(RawError, match="variable or point count"):
        raw.read(path)


def test_garbled_variable_line_raises(tmp_path, divider_bytes):
    path = rewritten(tmp_path, divider_bytes, b"\t2\tv(out)\tvoltage", b"\tv(out)")
    with pytest.raises(RawError, match="unreadable variable line"):
        raw.read(path)
