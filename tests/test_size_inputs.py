# ===========================================================================
# test_size_inputs.py
# Spec inputs that the sizing refuses
# ===========================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from jiago import spec
from jiago.topologies.folded_cascode import Targets

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_size(case, out):
    return subprocess.run(
        [sys.executable, "-m", "jiago.cli", "size", str(CASES / case), "--topology",
         "folded_cascode", "--tables", str(ROOT / "build" / "tables"), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True)


def test_corner_unlike_its_table_is_refused(tmp_path):
    if not (ROOT / "build" / "tables" / "ss_hot.npz").is_file():
        pytest.fail("no ss_hot table: run `make tables crossings`")
    out = tmp_path / "design"
    result = run_size("size_corner_mismatch.toml", out)
    assert result.returncode == 1, result.stderr
    assert "temp" in result.stderr
    assert not out.exists()


def test_row_without_its_bound_is_refused():
    design_spec = spec.load(CASES / "size_gain_without_min.toml")
    with pytest.raises(spec.SpecError) as error:
        Targets.from_spec(design_spec)
    assert error.value.kind == "missing_field"
    assert "gain" in str(error.value)


def test_row_without_its_bound_exits_one(tmp_path):
    out = tmp_path / "design"
    result = run_size("size_gain_without_min.toml", out)
    assert result.returncode == 1, result.stderr
    assert "gain" in result.stderr
    assert not out.exists()
