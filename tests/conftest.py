# ----------------------------------------------------------------------------
# conftest.py                shared fixtures of the licmatch tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from licmatch.tech import default_tech

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORDS = sorted(CASES.glob("*.toml"))


@pytest.fixture(scope="session")
def tech():
    return default_tech()
