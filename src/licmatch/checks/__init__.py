# ----------------------------------------------------------------------------
# __init__.py                geometry checks of a drawn primitive
# ----------------------------------------------------------------------------

from .extract import CheckError, Extraction, classify
from .matching import Verdict, centroid, neighbours
from .ring import ring


def run(record, gds, tech):
    """Verdicts of every check that applies to the record's cell."""
    from ..build import kind_module
    module = kind_module(record)
    if module is not None:
        return module.check(record, gds, tech)
    extraction = Extraction(gds, tech, record.name)
    fingers = classify(extraction.fingers(), record)
    verdicts = [centroid(record, fingers), neighbours(record, fingers)]
    if record.ring != "none":
        verdicts.append(ring(record, extraction))
    return verdicts


__all__ = ["CheckError", "Verdict", "run"]
