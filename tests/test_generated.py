import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_integrators", ROOT / "scripts" / "gen_integrators.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_integrators_match_generator():
    generator = load_generator()
    for index, scale in ((1, 1), (2, 2), (3, 4)):
        committed = (ROOT / "cells" / f"integrator_{index}.spice").read_text()
        assert committed == generator.integrator(index, scale)


def test_bank_unit_counts():
    generator = load_generator()
    for index, scale in ((1, 1), (2, 2), (3, 4)):
        text = generator.integrator(index, scale)
        fixed = sum(line.startswith("xcf") for line in text.splitlines())
        assert fixed == 28 * scale
        for bit in range(5):
            switched = sum(line.startswith(f"xcb{bit}_") for line in text.splitlines())
            assert switched == (1 << bit) * scale
