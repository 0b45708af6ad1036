# ===========================================================================
# conftest.py
# Shared fixtures of the jiago tests
# ===========================================================================
import os
from pathlib import Path

import pytest

from jiago import sizing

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
def default_pair(default_sizing_path):
    return sizing.input_pair(sizing.load(default_sizing_path))


@pytest.fixture(scope="session")
def pdk_root():
    # Fail rather than skip, so a lost kit never reads as a passing run.
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)
