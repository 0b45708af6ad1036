# ===========================================================================
# conftest.py
# Shared fixtures of the jiago tests
# ===========================================================================
import os
from pathlib import Path

import pytest

from jiago import netlist, sizing, spec

REPOSITORY = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def repository():
    return REPOSITORY


@pytest.fixture(scope="session")
def cases():
    return REPOSITORY / "tests" / "cases"


@pytest.fixture(scope="session")
def default_sizing_path():
    return REPOSITORY / sizing.DEFAULT_SIZING


@pytest.fixture(scope="session")
def design_spec():
    return spec.load(REPOSITORY / spec.DEFAULT_SPEC)


@pytest.fixture(scope="session")
def netlist_dir(default_sizing_path, tmp_path_factory):
    """Schematic netlists of the committed sizing, written once."""
    folder = tmp_path_factory.mktemp("netlist")
    netlist.write_all(default_sizing_path, folder)
    return folder


@pytest.fixture(scope="session")
def default_pair(default_sizing_path):
    return sizing.input_pair(sizing.load(default_sizing_path))


@pytest.fixture(scope="session")
def pdk_root():
    # Fail rather than skip, so a lost kit never reads as a passing run.
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)
