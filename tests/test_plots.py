# ===========================================================================
# test_plots.py
# gm/ID charts drawn from the tt table
# ===========================================================================
import random

import pytest

from jiago import cli, plots, tables
from jiago.tables import TableError

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SMALLEST_PNG  = 20_000


@pytest.fixture(scope="session")
def tables_dir(repository):
    # Fail rather than skip, so a lost table never reads as a passing run.
    folder = repository / "build" / "tables"
    if not (folder / "tt.npz").is_file():
        pytest.fail(f"{folder / 'tt.npz'} is missing (run `make tables`)")
    return folder


@pytest.fixture(scope="module")
def charts(tables_dir, tmp_path_factory):
    out = tmp_path_factory.mktemp("plots")
    return out, plots.plot_gmid(tables_dir, out, corners=["tt"])


def listing(folder):
    return sorted(folder.rglob("*")) if folder.exists() else []


# ---------------------------------------------------------------------------
# Charts
# ---------------------------------------------------------------------------
def test_one_chart_per_device(charts):
    out, written = charts
    expected = [out / f"gmid_tt_{device}.png" for device in tables.DEVICES]
    assert sorted(written) == sorted(expected)
    assert listing(out) == sorted(expected)


def test_charts_are_png(charts):
    _, written = charts
    for path in written:
        data = path.read_bytes()
        assert data.startswith(PNG_SIGNATURE), f"{path.name} is not a PNG"
        assert len(data) > SMALLEST_PNG, f"{path.name} holds only {len(data)} bytes"


# ---------------------------------------------------------------------------
# Errors
# ---------------------------------------------------------------------------
def test_missing_folder(tmp_path):
    out = tmp_path / "plots"
    with pytest.raises(TableError, match="not found"):
        plots.plot_gmid(tmp_path / "absent", out)
    assert listing(out) == []


def test_folder_without_tables(tmp_path):
    out = tmp_path / "plots"
    with pytest.raises(TableError, match="no CORNER.npz"):
        plots.plot_gmid(tmp_path, out)
    assert listing(out) == []


def test_unknown_corner_on_command_line(tables_dir, tmp_path, capsys):
    out = tmp_path / "plots"
    status = cli.main(["plot-gmid", "--tables", str(tables_dir), "--corner", "nosuch",
                       "--out", str(out)])
    assert status != 0
    assert "nosuch" in capsys.readouterr().err
    assert listing(out) == []


def test_corrupted_table(tmp_path):
    noise = random.Random(7)
    (tmp_path / "tt.npz").write_bytes(bytes(noise.randrange(256) for _ in range(48)))
    out = tmp_path / "plots"
    with pytest.raises(TableError, match="not a readable"):
        plots.plot_gmid(tmp_path, out)
    assert listing(out) == []


def test_drain_voltage_off_table(tables_dir, tmp_path):
    out = tmp_path / "plots"
    with pytest.raises(TableError, match="no point"):
        plots.plot_gmid(tables_dir, out, corners=["tt"], vds=5.0)
    assert listing(out) == []
