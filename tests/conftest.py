# ----------------------------------------------------------------------------
# conftest.py                shared fixtures of the licmatch tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from licmatch.tech import default_tech

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BLOCK_RECORDS = sorted((ROOT / "blocks" / "lna" / "records").glob("*.toml"))
RECORDS = sorted(CASES.glob("*.toml")) + BLOCK_RECORDS


@pytest.fixture(scope="session")
def tech():
    return default_tech()
