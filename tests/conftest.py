from pathlib import Path

import pytest

from sudyn.route import Wiring
from sudyn.template import Template

MISSES = Path(__file__).with_name("misses.txt")


@pytest.fixture(scope="module")
def template():
    return Template("single")


@pytest.fixture(scope="module")
def wiring(template):
    return Wiring(template)


def read_misses():
    misses = {}
    for number, line in enumerate(MISSES.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        node, _, reason = line.partition(" ")
        if not reason.strip():
            raise pytest.UsageError(f"{MISSES.name}:{number}: a listed miss needs its reason")
        misses[node] = reason.strip()
    return misses


def pytest_collection_modifyitems(config, items):
    misses = read_misses()
    found = set()
    for item in items:
        node = item.nodeid
        if node in misses:
            found.add(node)
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[node]}", strict=True))
    files = {item.nodeid.split("::")[0] for item in items}
    unknown = [node for node in misses if node.split("::")[0] in files and node not in found]
    if unknown:
        raise pytest.UsageError(f"{MISSES.name} lists tests that do not exist: {unknown}")
