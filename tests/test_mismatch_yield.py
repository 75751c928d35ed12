# ==============================================================================
# test_mismatch_yield.py    yield record over seed bases
# ==============================================================================

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mismatch_yield", ROOT / "bench" / "mismatch_yield.py")
mismatch_yield = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_yield)

VOID = "states: ngspice: 'gmin stepping failed'; see states.log\n"


def sample_log(fwd, bwd):
    return f"phase_rms_deg = {fwd}\nphase_rms_deg = {bwd}\nphase_rms_ok = {int(max(fwd, bwd) <= 4)}\n"


def make_base(folder, base, logs, nominal=(1.6, 1.19), changed=()):
    """A seed base's run folder as signoff sim and the states bench leave it."""
    runs = folder / f"base_{base}" / "spec" / "states"
    for index, log in enumerate(logs, start=1):
        run = runs / f"slow_cold_sample_{index}"
        run.mkdir(parents=True)
        seed = base * 10000 + index
        run.joinpath("header.spice").write_text(f"* slow_cold sample {index}\n.option seed={seed} rshunt=1e12\n")
        run.joinpath("command.log").write_text(log)
    (runs / "slow_cold").mkdir(parents=True)
    (runs / "slow_cold" / "command.log").write_text(f"phase_rms_deg = {nominal[0]}\nphase_rms_deg = {nominal[1]}\n")
    record = {"invocation": "python3 bench/mismatch_yield.py --samples 2", "samples": len(logs),
              "command": mismatch_yield.shlex.join(mismatch_yield.sim_command(base, len(logs), 2, "signoff")),
              "started": "2026-12-23 04:00 UTC", "commit": "abc1234", "changed": list(changed)}
    (folder / f"base_{base}.run.json").write_text(json.dumps(record))
    (folder / f"base_{base}.time").write_text("300\n")


def test_counts_and_worst_samples(tmp_path):
    make_base(tmp_path, 0, [sample_log(1.5, 2.0), sample_log(4.2, 1.0)])
    make_base(tmp_path, 1, [VOID, sample_log(3.9, 4.0)], changed=["bench/x.py"])
    bases = [mismatch_yield.read_base(tmp_path, base) for base in (0, 1)]
    assert [seed for _, seed, _, _ in bases[1]["samples"]] == [10001, 10002]
    text = mismatch_yield.document(bases, "make mismatch-yield")

    # 4.0 deg is within, 4.2 is not, and the void sample is a miss
    assert "| 0 | 2 | 1 | 0 | 1.60 / 1.19 | 4.20 / 2.00 |" in text
    assert "| 1 | 2 | 1 | 1 | 1.60 / 1.19 | 3.90 / 4.00 |" in text
    assert "2 of 4 samples (50.0 %)" in text and "does not measure the yield" in text
    assert "| 1 | 1 | 10001 | ngspice: 'gmin stepping failed'; see states.log |" in text
    worst = [line for line in text.splitlines() if line.startswith("| 0 | 2 | 2 |")]
    assert worst == ["| 0 | 2 | 2 | 4.20 | 1.00 |"]
    assert text.index("| 0 | 2 | 2 | 4.20") < text.index("| 1 | 2 | 10002 | 3.90")
    assert "uncommitted changes to bench/x.py" in text and "reduced run" in text
    assert "`signoff sim signoff/blaps.toml states --corner slow_cold --samples 2 -j 2 --seed 1`" in text
    assert "--seed" not in [line for line in text.splitlines() if line.startswith("| 0 | `")][0]


@pytest.mark.parametrize("log", [
    "phase_rms_deg = 1.5\nphase_rms_ok = 1\n",                           # one direction
    "phase_rms_deg = 1.5\nphase_rms_deg = 4.5\nphase_rms_ok = 1\n",      # flag against figures
    "phase_rms_deg = 1.5\nphase_rms_deg = 2,1\nphase_rms_ok = 1\n",      # not a number
    "phase_rms_deg = nan\nphase_rms_deg = 1.0\nphase_rms_ok = 0\n",      # undecided
])
def test_garbled_sample_fails(tmp_path, log):
    make_base(tmp_path, 0, [sample_log(1.5, 2.0), log])
    with pytest.raises(mismatch_yield.YieldError):
        mismatch_yield.read_base(tmp_path, 0)


def test_missing_base_or_sample_fails(tmp_path):
    with pytest.raises(mismatch_yield.YieldError):
        mismatch_yield.read_base(tmp_path, 2)
    make_base(tmp_path, 0, [sample_log(1.5, 2.0), sample_log(1.0, 1.0)])
    (tmp_path / "base_0" / "spec" / "states" / "slow_cold_sample_2" / "command.log").unlink()
    with pytest.raises(mismatch_yield.YieldError):
        mismatch_yield.read_base(tmp_path, 0)


def test_sample_count_must_match_the_run(tmp_path):
    make_base(tmp_path, 0, [sample_log(1.5, 2.0), sample_log(1.0, 1.0)])
    record = json.loads((tmp_path / "base_0.run.json").read_text())
    (tmp_path / "base_0.run.json").write_text(json.dumps(record | {"samples": 3}))
    with pytest.raises(mismatch_yield.YieldError):
        mismatch_yield.read_base(tmp_path, 0)
