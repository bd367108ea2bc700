import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from finmatch.kit import get_kit  # noqa: E402


@pytest.fixture(scope="session")
def kit():
    return get_kit("sky130")
