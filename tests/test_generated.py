import importlib.util

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_integrators_match_generator():
    generator = load_script("gen_integrators")
    for index, scale in ((1, 1), (2, 2), (3, 4)):
        committed = (ROOT / "cells" / f"integrator_{index}.spice").read_text()
        assert committed == generator.integrator(index, scale)


def test_bank_unit_counts():
    generator = load_script("gen_integrators")
    for index, scale, expected in ((1, 1, 28), (2, 2, 56), (3, 4, 120)):
        text = generator.integrator(index, scale)
        fixed = sum(line.startswith("xcf") for line in text.splitlines())
        assert fixed == expected
        for bit in range(5):
            switched = sum(line.startswith(f"xcb{bit}_") for line in text.splitlines())
            assert switched == (1 << bit) * scale


def test_committed_conveyors_match_generator():
    generator = load_script("gen_conveyors")
    source = (ROOT / "cells" / "moccii.spice").read_text()
    for name, (output, gain) in generator.VARIANTS.items():
        committed = (ROOT / "cells" / f"{name}.spice").read_text()
        assert committed == generator.variant(source, name, output, gain)


def test_conveyor_ratios():
    generator = load_script("gen_conveyors")
    source = (ROOT / "cells" / "moccii.spice").read_text()
    base = {line.split()[0]: line for line in source.splitlines() if line.startswith("xm")}
    width = lambda line: float(line.split("w=")[1].split()[0])
    for name, (output, gain) in generator.VARIANTS.items():
        lines = {line.split()[0]: line for line in generator.variant(source, name, output, gain).splitlines()
                 if line.startswith("xm")}
        for device in (f"xmp_{output}", f"xmn_{output}"):
            assert width(lines[device]) / width(base[device]) == pytest.approx(gain, rel=1e-3)
        untouched = [device for device in base if output not in device]
        assert all(lines[device] == base[device] for device in untouched)
