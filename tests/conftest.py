import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mestick import template as _template  # noqa: E402


@pytest.fixture(scope="session")
def tmpl():
    return _template.load(ROOT / "templates" / "sg13g2_8t.toml")


CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
