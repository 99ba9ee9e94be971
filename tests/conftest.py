from pathlib import Path

import pytest

from optal.template import load

CASES = Path(__file__).parent / "cases"
LOGIC_CASES = sorted((CASES / "logic").glob("*.cdl"))


@pytest.fixture(scope="session")
def template():
    return load()
