import importlib.util

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drawn_finger = load_script("drawn_finger")


def test_committed_integrators_match_generator():
    generator = load_script("gen_integrators")
    for index, scale in ((1, 1), (2, 2), (3, 4)):
        committed = (ROOT / "cells" / f"integrator_{index}.spice").read_text()
        assert committed == generator.integrator(index, scale)


def test_bank_unit_counts():
    generator = load_script("gen_integrators")
    for index, scale, expected in ((1, 1, 25), (2, 2, 50), (3, 4, 108)):
        text = generator.integrator(index, scale)
        fixed = sum(line.startswith("xcf") for line in text.splitlines())
        assert fixed == expected
        for bit in range(5):
            switched = sum(line.startswith(f"xcb{bit}_") for line in text.splitlines())
            assert switched == (1 << bit) * scale


def test_committed_conveyors_match_generator():
    generator = load_script("gen_conveyors")
    source = (ROOT / "cells" / "moccii.spice").read_text()
    for name, plan in generator.VARIANTS.items():
        committed = (ROOT / "cells" / f"{name}.spice").read_text()
        assert committed == generator.variant(source, name, plan)


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("xm")}


def parameter(line, name):
    return float(line.split(f" {name}=")[1].split()[0])


def width(line):
    """Drawn total: one finger's w times the finger count."""
    return parameter(line, "w") * parameter(line, "m")


def test_conveyor_ratios():
    generator = load_script("gen_conveyors")
    source = (ROOT / "cells" / "moccii.spice").read_text()
    base = devices(source)
    for name, plan in generator.VARIANTS.items():
        lines = devices(generator.variant(source, name, plan))
        for output, (gain, _) in plan["scaled"].items():
            for device in (f"xmp_{output}", f"xmn_{output}"):
                assert width(lines[device]) / width(base[device]) == pytest.approx(gain, rel=1e-3)
        changed = tuple(plan["scaled"])
        untouched = [device for device in base if not device.endswith(changed)]
        for device in untouched:
            assert width(lines[device]) == pytest.approx(width(base[device]), rel=generator.FINGER_TOLERANCE)
            assert parameter(lines[device], "l") == parameter(base[device], "l")


def test_finger_junctions_known_answer():
    # a 5 um finger between two 0.31 um strips, as the hand-written moccii carries it
    assert drawn_finger.junctions(5) == "ad=0.775 as=0.775 pd=5.31 ps=5.31"
    assert drawn_finger.junctions(0.5) == "ad=0.0775 as=0.0775 pd=0.81 ps=0.81"


def test_conveyor_fingers():
    generator = load_script("gen_conveyors")
    source = (ROOT / "cells" / "moccii.spice").read_text()
    for name, plan in generator.VARIANTS.items():
        lines = devices(generator.variant(source, name, plan))
        for line in lines.values():
            assert parameter(line, "m") == parameter(line, "mult")
            assert parameter(line, "ad") == pytest.approx(parameter(line, "w") * drawn_finger.SD_LENGTH / 2, rel=1e-4)
        for group, pattern in generator.GROUPS.items():
            fingers = {parameter(line, "w") for device, line in lines.items() if pattern.match(device)}
            assert fingers == {generator.FINGERS.get(name, {}).get(group, min(fingers))}
    tap = devices(generator.variant(source, "moccii_tap", generator.VARIANTS["moccii_tap"]))
    assert (parameter(tap["xmn_zp1"], "w"), parameter(tap["xmn_zp1"], "m")) == (2.335, 4)
    assert (parameter(tap["xmnm"], "w"), parameter(tap["xmnm"], "m")) == (2.335, 6)


def test_finger_that_does_not_divide_fails():
    generator = load_script("gen_conveyors")
    source = (ROOT / "cells" / "moccii.spice").read_text()
    plan = {"scaled": {"zp1": (2 / 3, "a copy that 3.5 um fingers cannot make")}, "added": {}}
    with pytest.raises(ValueError):
        generator.variant(source, "moccii_wrong", plan)


def test_output_weights():
    generator = load_script("gen_conveyors")
    gains = {name: {output: gain for output, (gain, _) in plan["scaled"].items()}
             for name, plan in generator.VARIANTS.items()}
    assert gains["moccii_input"] == {"zp1": pytest.approx(3 / 4)}
    assert gains["moccii_tap"] == {"zp1": pytest.approx(2 / 3), "zp2": pytest.approx(2 / 3)}
    assert gains["moccii_lowpass"] == {"zp1": pytest.approx(4 / 3), "zp2": pytest.approx(4 / 3)}


def test_added_output_is_a_unit_copy():
    generator = load_script("gen_conveyors")
    source = (ROOT / "cells" / "moccii.spice").read_text()
    text = generator.variant(source, "moccii_input", generator.VARIANTS["moccii_input"])
    assert ".subckt moccii_input y x zp1 zp2 zp3 zn ibias avdd avss" in text
    lines = devices(text)
    for kind in ("xmp", "xmpc", "xmnc", "xmn"):
        copy, original = lines[f"{kind}_zp3"], lines[f"{kind}_zp2"]
        assert copy.replace("zp3", "zp2") == original
    assert "zp2" not in " ".join(lines[f"{kind}_zp3"] for kind in ("xmp", "xmpc", "xmnc", "xmn"))


def test_missing_output_fails():
    generator = load_script("gen_conveyors")
    source = (ROOT / "cells" / "moccii.spice").read_text()
    plan = {"scaled": {"zp4": (2.0, "an output that the conveyor lacks")}, "added": {}}
    with pytest.raises(ValueError):
        generator.variant(source, "moccii_wrong", plan)
