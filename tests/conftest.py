# ==============================================================================
# conftest.py  shared fixtures
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def design(root):
    from duris import design as design_file
    return design_file.load(root / "designs" / "spdt_78g.toml")


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def _misses():
    listed = {}
    for line in (ROOT / "tests" / "misses.txt").read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            node, _, reason = line.partition(" ")
            listed[node] = reason.strip()
    return listed


def pytest_collection_modifyitems(config, items):
    listed = _misses()
    seen = set()
    for item in items:
        if item.nodeid in listed:
            seen.add(item.nodeid)
            item.add_marker(pytest.mark.xfail(strict=True, reason="listed miss: " + listed[item.nodeid]))
    files = {item.nodeid.split("::")[0] for item in items}
    unknown = {node for node in listed if node.split("::")[0] in files} - seen
    if unknown and not config.getoption("keyword"):
        raise pytest.UsageError(f"tests/misses.txt names tests that do not exist: {sorted(unknown)}")
