"""The cell families of the library, by short name."""

from . import buf, cplxor2, fa_dd, fa_sd, fill, tap

FAMILIES = {
    "cplxor2_dd": cplxor2,
    "fa_sd": fa_sd,
    "fa_dd": fa_dd,
    "buf": buf,
    "tap": tap,
    "fill": fill,
}
