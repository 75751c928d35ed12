# ==============================================================================
# test_mismatch_shares.py   share record, term overrides and their check
# ==============================================================================

import copy
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


shares = load("mismatch_shares")
split_fingers = load("split_fingers")

# Seeds 1 and 2 of the r1 replica device, as the kit drew them
BASE = [[1.31808e-07, 2.49954e-05, 0.00238837, 0.998832], [1.26887e-07, 2.4997e-05, 0.0021172, 1.00319]]
TERMS = {
    "commands": [], "commit": "0000000", "changed": [],
    "top_replicas": BASE,
    "top_replicas_threshold": [[1.3e-07, 2.5e-05, 0.00238837, 0.998832], [1.3e-07, 2.5e-05, 0.0021172, 1.00319]],
    "top_replicas_length": [[1.31808e-07, 2.49954e-05, 6.12401e-21, 1.0], [1.26887e-07, 2.4997e-05, 5.42871e-21, 1.0]],
}


# ------------------------------------------------------------------------------
# Term overrides
# ------------------------------------------------------------------------------

def test_override_names_the_kit_sigmas():
    lines = split_fingers.term_override("length")
    values = dict(field.split("=") for field in lines[-1].split()[1:])
    assert lines[-1].startswith(".param ")
    assert set(values) == {"sg13g2_lv_nmos_dl_mm", "sg13g2_lv_nmos_dw_mm",
                           "sg13g2_lv_pmos_dl_mm", "sg13g2_lv_pmos_dw_mm"}
    assert all(float(value) == 1e-20 for value in values.values())
    assert "delvto" in split_fingers.term_override("threshold")[-1]
    with pytest.raises(split_fingers.NetlistError):
        split_fingers.term_override("mobility")


def test_override_goes_after_the_generated_line(tmp_path):
    (tmp_path / "blaps.spice").write_text("* generated\n.subckt blaps a b\n.ends blaps\n")
    split_fingers.hold_term_off(tmp_path, "threshold")
    lines = (tmp_path / "blaps.spice").read_text().splitlines()
    assert lines[0] == "* generated" and lines[2].startswith(".param sg13g2_lv_nmos_delvto_mm=1e-20")
    assert lines[3] == ".subckt blaps a b"


# ------------------------------------------------------------------------------
# Override check
# ------------------------------------------------------------------------------

def test_known_answer_passes():
    shares.check_terms(TERMS)


@pytest.mark.parametrize("variant, index, value", [
    ("top_replicas_threshold", 0, 1.31808e-07),   # length still drawn
    ("top_replicas_threshold", 2, -0.00238837),   # threshold draw moved, sign swapped
    ("top_replicas_length", 2, 0.00238837),       # threshold still drawn
    ("top_replicas_length", 0, 1.3e-07),          # length draw lost
    ("top_replicas", 0, 1.3e-07),                 # base drew nothing
])
def test_wrong_answer_fails(variant, index, value):
    terms = copy.deepcopy(TERMS)
    terms[variant][0][index] = value
    with pytest.raises(shares.RunError):
        shares.check_terms(terms)


def terms_log(folder, sample, text):
    log = folder / "spec" / "terms" / f"slow_cold_sample_{sample}" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_terms_read_from_logs(tmp_path):
    for sample, values in enumerate(BASE, start=1):
        terms_log(tmp_path, sample, "".join(f"term_{name} = {value:g}\n"
                                            for name, value in zip(("l", "w", "delvto", "factuo"), values)))
    values = shares.read_terms(tmp_path)
    assert [value == pytest.approx(expected, rel=1e-5) for value, expected in zip(values, BASE)] == [True, True]


def test_garbled_or_missing_terms_fail(tmp_path):
    terms_log(tmp_path, 1, "term_l = 1.3e-07\nterm_w = 2.5e-05\nterm_delvto = nan?\nterm_factuo = 1\n")
    terms_log(tmp_path, 2, "term_l = 1.3e-07\nterm_w = 2.5e-05\n")
    with pytest.raises(shares.RunError):
        shares.read_terms(tmp_path)
    with pytest.raises(shares.RunError):
        shares.read_terms(tmp_path / "absent")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def state(folder, variant, nominal, samples, failed=()):
    """A run folder of one variant as signoff sim and the sample bench leave it."""
    base = folder / variant / "spec" / "states"
    runs = [("slow_cold", "* slow_cold", nominal)]
    runs += [(f"slow_cold_sample_{index}", f"* slow_cold sample {index}", values)
             for index, values in enumerate(samples, start=1)]
    for name, title, values in runs:
        (base / name).mkdir(parents=True)
        (base / name / "header.spice").write_text(title + "\n")
        text = "".join(f"phase_rms_deg = {value}\n" for value in values) + "sample_s = 90.0\n"
        if name.endswith(tuple(f"_{index}" for index in failed)):
            text = "shares_sample: ngspice: 'gmin stepping failed'; see states14.log\n"
        (base / name / "command.log").write_text(text)
    (folder / f"{variant}.time").write_text("600\n")
    (folder / f"{variant}.log").write_text("states slow_cold sample 2 exited with 1\n" if failed else "")
    run = {"invocation": "python3 bench/mismatch_shares.py --samples 3", "command": "signoff sim ...",
           "samples": len(samples), "started": "today", "commit": "abc1234", "changed": ["bench/x.py"]}
    (folder / f"{variant}.run.json").write_text(json.dumps(run))


def test_share_known_answer(tmp_path):
    # Increases of 3 and 4 deg forward give an RMS share of sqrt(12.5)
    state(tmp_path, "top_replicas_length", (1.0, 2.0), [(4.0, 2.0), (5.0, 2.0)])
    result = shares.summary(tmp_path, "top_replicas_length")
    assert result["share"] == pytest.approx([12.5 ** 0.5, 0.0])
    assert result["worst"] == [5.0, 2.0]
    assert result["within"] == 1 and result["count"] == 2


def test_failed_sample_counts_as_outside(tmp_path):
    state(tmp_path, "stacks", (1.0, 1.0), [(1.5, 1.5), (0, 0), (1.2, 1.1)], failed=(2,))
    result = shares.summary(tmp_path, "stacks")
    assert result["within"] == 2 and result["count"] == 3
    assert result["failed"] == {"2": "ngspice: 'gmin stepping failed'"}


def test_run_without_record_fails(tmp_path):
    state(tmp_path, "stacks", (1.0, 1.0), [(1.5, 1.5), (1.2, 1.1)])
    (tmp_path / "stacks.run.json").unlink()
    with pytest.raises(shares.RunError):
        shares.summary(tmp_path, "stacks")


def test_garbled_figures_fail(tmp_path):
    state(tmp_path, "stacks", (1.0, 1.0), [(1.5, "nan"), (1.2, 1.1)])
    with pytest.raises(shares.RunError):
        shares.summary(tmp_path, "stacks")


def test_document_names_changed_files_and_reads_back(tmp_path):
    state(tmp_path, "stacks", (1.0, 1.0), [(1.5, 1.5), (1.2, 1.1)])
    results = {"stacks": shares.summary(tmp_path, "stacks")}
    text = shares.document(results, None)
    assert "abc1234 with uncommitted changes to bench/x.py" in text
    assert "`python3 bench/mismatch_shares.py --samples 3`" in text
    assert "reduced run" in text
    path = tmp_path / "shares.md"
    path.write_text(text)
    assert shares.previous(path) == json.loads(json.dumps(results))


def test_term_rows_need_the_override_check(tmp_path):
    state(tmp_path, "top_replicas_length", (1.0, 2.0), [(4.0, 2.0), (5.0, 2.0)])
    results = {"top_replicas_length": shares.summary(tmp_path, "top_replicas_length")}
    with pytest.raises(shares.RunError):
        shares.document(results, None)
    assert "1e-20" in shares.document(results, TERMS)


def test_earlier_document_rows_carried_over():
    rows = shares.previous(ROOT / "doc" / "mismatch_shares.md")
    assert rows["top_replicas"]["share"] == [1.26, 1.22]
    assert rows["top_replicas"]["within"] == 36 and rows["top_replicas"]["count"] == 40
    assert rows["bias"]["failed"] == {"30": "ngspice: 'gmin stepping failed'"}
    assert rows["split"]["run"]["commit"] == "0b29051" and rows["split"]["run"]["changed"] is None
