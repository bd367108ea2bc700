import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from designs.prims import build as prims  # noqa: E402
from finmatch.kit import get_kit  # noqa: E402


@pytest.fixture(scope="session")
def kit():
    return get_kit("sky130")


# One build of every sign-off cell for the session; the reproducibility test makes the only other one
@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    prims.build("sky130", out=str(out))
    return out
