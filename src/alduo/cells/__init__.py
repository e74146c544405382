"""The cell families of the library, by short name."""

from . import buf, cplxor2, tap

FAMILIES = {
    "cplxor2_dd": cplxor2,
    "buf": buf,
    "tap": tap,
}
