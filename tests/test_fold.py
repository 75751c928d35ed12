# ==============================================================================
# test_fold.py          folding of the extracted core's fingers
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import fold  # noqa: E402

CASES = ROOT / "tests" / "cases" / "fold"


def folded_lines():
    header, folded, named, kept = fold.fold(CASES / "extracted.spice", CASES / "schematic.spice", "cell")
    return header, {line.split()[0]: line.split() for line in folded}, named, kept


def test_fingers_become_one_instance_named_after_the_schematic():
    _, folded, _, _ = folded_lines()
    assert set(folded) == {"xh_xm1", "xm2", "xdummy1"}
    words = folded["xh_xm1"]
    assert words[1:6] == ["xh_n1", "g", "vss", "vss", "sg13_lv_nmos"]
    assert "w=10u" in words and "ng=2" in words


def test_a_turned_finger_gives_its_source_to_the_source():
    _, folded, _, _ = folded_lines()
    params = dict(word.split("=", 1) for word in folded["xh_xm1"] if "=" in word)
    # X0 has its drain on xh_n1; X1 is turned, so its as joins the drain's ad
    assert fold.value(params["ad"]) == pytest.approx(0.95e-12 + 0.95e-12)
    assert fold.value(params["as"]) == pytest.approx(1.0e-12 + 0.5e-12)
    assert fold.value(params["pd"]) == pytest.approx(5.38e-6 + 5.38e-6)
    assert fold.value(params["ps"]) == pytest.approx(6e-6 + 3e-6)


def test_capacitors_and_other_devices_are_kept():
    _, _, _, kept = folded_lines()
    assert "Cw0 a b 1.5e-15" in kept
    assert any(line.startswith("X4 ") for line in kept)


def test_fingers_apart_keep_their_own_sizes():
    _, _, named, _ = folded_lines()
    names = sorted(line.split()[0] for line in named)
    assert names == ["xdummy1_f0", "xh_xm1_f0", "xh_xm1_f1", "xm2_f0"]


def without(prefix):
    return lambda text: "\n".join(line for line in text.splitlines() if not line.startswith(prefix)) + "\n"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("X2 b g n1x", "X2 b g a"), "matches no schematic device"),
    (without("X1 "), "fingers sum to 5.000 um"),
    (without("X2 "), "no fingers found for xm2"),
], ids=["finger of no schematic device", "missing finger", "schematic device without fingers"])
def test_a_damaged_extraction_fails(tmp_path, damage, message):
    broken = tmp_path / "extracted.spice"
    broken.write_text(damage((CASES / "extracted.spice").read_text()))
    with pytest.raises(fold.FoldError, match=message):
        fold.fold(broken, CASES / "schematic.spice", "cell")


def test_devices_kept_apart_by_prefix():
    _, folded, named, _ = fold.fold(CASES / "extracted.spice", CASES / "schematic.spice", "cell", apart=("xh_",))
    names = sorted(line.split()[0] for line in folded)
    assert names == ["xdummy1", "xh_xm1_f0", "xh_xm1_f1", "xm2"]
    assert [line for line in folded if line.startswith("xh_")] == [line for line in named if line.startswith("xh_")]
    assert all("ng=" not in line for line in folded if line.startswith("xh_"))


def test_a_prefix_of_no_device_fails(tmp_path):
    out = tmp_path / "folded.spice"
    argv = ["fold.py", str(CASES / "extracted.spice"), str(CASES / "schematic.spice"), "cell", str(out)]
    assert fold.main(argv) == 1 and not out.exists()
    assert fold.main(argv, apart=("xh_",)) == 0 and "xh_xm1_f1" in out.read_text()
