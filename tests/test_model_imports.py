import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CALLERS = {"simulation", "benches"}


def imported_packages(source, name):
    """Top-level packages that a module imports, relative imports from above model/ included."""
    packages = set()
    for node in ast.walk(ast.parse(source, filename=name)):
        if isinstance(node, ast.Import):
            packages.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0 or (node.level >= 2 and node.module):
                packages.add(node.module.split(".")[0])
            elif node.level >= 2:
                packages.update(alias.name for alias in node.names)
    return packages


@pytest.mark.parametrize("source, found", [
    ("from simulation import measure", {"simulation"}),
    ("import benches.blocks as blocks", {"benches"}),
    ("from .. import simulation", {"simulation"}),
    ("from ..benches.noise import main", {"benches"}),
    ("from model import conveyor\nimport numpy as np", set()),
    ("from . import trim", set()),
])
def test_import_reader_on_known_sources(source, found):
    assert imported_packages(source, "case") & CALLERS == found


def test_model_imports_neither_simulation_nor_benches():
    sources = sorted((ROOT / "model").rglob("*.py"))
    assert sources, f"no Python source under {ROOT / 'model'}"
    for path in sources:
        found = imported_packages(path.read_text(), str(path)) & CALLERS
        assert not found, f"{path.relative_to(ROOT)} imports {', '.join(sorted(found))}"
