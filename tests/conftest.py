import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def built():
    """Every cell built once under each back-end."""
    from alduo import backend, build
    out = {}
    for name in backend.NAMES:
        drawer = backend.get(name)
        out[name] = {c: build.build(c, None, drawer) for c in build.FAMILIES}
    return out


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not installed, so this check cannot run")
    return path
