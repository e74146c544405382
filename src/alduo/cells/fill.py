"""Fillers that carry the nwell, the implants and the rails across a gap in a row."""

from ..circuit import Circuit, PREFIX
from ..layout import CellLayout

DRIVES = (1, 2, 4)      # width in sites
FUNCTION = {}
LEGAL = None
LEF_CLASS = "CORE SPACER"


def circuit(drive, sizing):
    return Circuit(f"{PREFIX}fill_{drive}", [], [])


def layout(c, backend):
    lay = CellLayout(c.name, int(c.name.rsplit("_", 1)[1]), backend)
    lay.draw()
    return lay
