import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "flow"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
