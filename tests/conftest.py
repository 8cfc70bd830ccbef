import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

# benches/model.py would shadow the model package for any later import, so the package is
# imported here, from the project's root, while it still comes first.
sys.path.insert(0, str(ROOT))
import model  # noqa: E402, F401


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"
