# ----------------------------------------------------------------------------
# __init__.py                geometry checks of a drawn primitive
# ----------------------------------------------------------------------------

from .. import kinds
from .extract import CheckError, Extraction
from .matching import Verdict, centroid, neighbours
from .ring import ring


def run(record, gds, tech):
    """Verdicts of every check that applies to the record's cell."""
    return kinds.module(record).check(record, gds, tech)


__all__ = ["CheckError", "Extraction", "Verdict", "centroid", "neighbours", "ring", "run"]
