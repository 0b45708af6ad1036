# ===========================================================================
# test_kit.py
# Process kit lookup and its command-line failure
# ===========================================================================
import subprocess
import sys

import pytest

from jiago import kit
from jiago.kit import KitError


def test_sky130_resolves(pdk_root):
    path = kit.resolve("sky130")
    assert path == pdk_root / "sky130A"
    assert path.is_dir()


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        kit.resolve("nokit")


def test_unset_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.resolve("sky130")


def test_empty_pdk_root_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not installed"):
        kit.resolve("sky130")


def test_cli_rejects_unknown_kit(repository, tmp_path):
    out = tmp_path / "gds"
    result = subprocess.run([sys.executable, "-m", "jiago.cli", "layout", "--kit", "nokit",
                             "--out", str(out)],
                            cwd=repository, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not out.exists()
