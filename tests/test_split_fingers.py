# ==============================================================================
# test_split_fingers.py     finger-split netlists for the mismatch shares
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("split_fingers", ROOT / "bench" / "split_fingers.py")
split_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(split_fingers)

DEVICE = ["xm1", "n1", "porta", "vss", "vss", "sg13_lv_nmos", "w=200u", "l=0.13u", "ng=40"]


def parameters(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


# ------------------------------------------------------------------------------
# Kit junction geometry
# ------------------------------------------------------------------------------

def test_junctions_odd_and_even():
    # One finger of 1 um: 1u x 0.34u on each side, perimeter 2 x (1u + 0.34u)
    area_s, area_d, perimeter_s, perimeter_d = split_fingers.junctions(1e-6, 1)
    assert area_s == pytest.approx(0.34e-12) and area_d == pytest.approx(0.34e-12)
    assert perimeter_s == pytest.approx(2.68e-6) and perimeter_d == pytest.approx(2.68e-6)

    # Two fingers of 1 um share one drain of 0.38 um between two outer sources
    area_s, area_d, perimeter_s, perimeter_d = split_fingers.junctions(2e-6, 2)
    assert area_s == pytest.approx(0.68e-12) and area_d == pytest.approx(0.38e-12)
    assert perimeter_s == pytest.approx(5.36e-6) and perimeter_d == pytest.approx(2.76e-6)


def test_numbers_with_units():
    assert split_fingers.number("200u") == pytest.approx(200e-6)
    assert split_fingers.number("0.13u") == pytest.approx(0.13e-6)
    assert split_fingers.number("1meg") == pytest.approx(1e6)
    with pytest.raises(split_fingers.NetlistError):
        split_fingers.number("{w/2}")


# ------------------------------------------------------------------------------
# Splitting
# ------------------------------------------------------------------------------

def test_split_keeps_width_and_model_junctions():
    lines = split_fingers.device_lines(DEVICE, "sg13_lv_nmos", mismatch=True, split=True)
    assert len(lines) == 40
    assert len({line.split()[0] for line in lines}) == 40
    values = [parameters(line) for line in lines]
    assert sum(split_fingers.number(value["w"]) for value in values) == pytest.approx(200e-6)

    # A 5 um finger of the whole device gets 38 um^2 / 40^2 of drain area
    # from the model, and no STI edge beyond its width.
    assert all(float(value["ad"]) == pytest.approx(38e-12 / 1600, rel=1e-5) for value in values)
    assert all(float(value["pd"]) == pytest.approx(5e-6, rel=1e-5) for value in values)
    assert all(value["ng"] == "1" and value["mm_ok"] == "1" for value in values)
    assert all(line.split()[1:5] == DEVICE[1:5] for line in lines)


def test_finger_junctions_keep_wide_perimeter():
    # Two fingers of 1 um: source perimeter 5.36 um over 4 is 1.34 um, so
    # 0.34 um of STI edge is left beside the 1 um finger.
    source, drain = split_fingers.finger_junctions(2e-6, 2)
    assert source == pytest.approx((0.17e-12, 1.34e-6))
    assert drain == pytest.approx((0.095e-12, 1e-6))


def test_whole_device_gets_switch_only():
    lines = split_fingers.device_lines(DEVICE, "sg13_lv_nmos", mismatch=False, split=False)
    assert lines == [" ".join(DEVICE + ["mm_ok=0"])]


def test_own_junctions_refused():
    with pytest.raises(split_fingers.NetlistError):
        split_fingers.device_lines(DEVICE + ["as=1p"], "sg13_lv_nmos", mismatch=True, split=True)


def test_unknown_subcircuit_refused(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core_new a b vss\nxn a b vss vss sg13_lv_nmos w=2u l=0.13u ng=2\n.ends core_new\n")
    with pytest.raises(split_fingers.NetlistError):
        split_fingers.rewrite(path, {"stacks"}, {"stacks"})


def test_every_circuit_device_has_a_group():
    counts = {}
    for name in split_fingers.FILES:
        _, found = split_fingers.rewrite(split_fingers.CIRCUIT / f"{name}.spice", set(), set())
        for group, count in found.items():
            counts[group] = counts.get(group, 0) + count
    assert set(counts) == set(split_fingers.GROUPS)
