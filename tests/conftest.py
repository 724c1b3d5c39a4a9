import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, CASES)

from signals import write_wrdata  # noqa: E402


@pytest.fixture
def write_run(tmp_path):
    """Writes columns as a wrdata file in a fresh run folder and returns the folder."""
    def write(name, columns):
        write_wrdata(tmp_path / name, columns)
        return str(tmp_path)
    return write
