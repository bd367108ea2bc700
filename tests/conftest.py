import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

# The kit's sky130A.magicrc reads PDK_ROOT on its own and looks under HOME
# when it is unset, so the kit's default is set here for Magic as well
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from finmatch.kit import get_kit  # noqa: E402


@pytest.fixture(scope="session")
def kit():
    return get_kit("sky130")
