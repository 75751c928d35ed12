# ==============================================================================
# test_plots.py         wake-up waveform reading and event times
# ==============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import plots  # noqa: E402

HEADER = " ".join(plots.WAKEUP_COLUMNS)


def waveform(releases_ns, ready_delays_ns, stop_ns=1000.0, points=2001):
    """pd_req high except for a window after each release, ready rising a
    fixed delay after it, and supply and stack currents that follow ready."""
    time = np.linspace(0.0, stop_ns * 1e-9, points)
    pd_req = np.full(points, 1.2)
    ready = np.zeros(points)
    for release, delay in zip(releases_ns, ready_delays_ns):
        window = (time >= release * 1e-9) & (time < (release + 300.0) * 1e-9)
        pd_req[window] = 0.0
        ready[(time >= (release + delay) * 1e-9) & (time < (release + 300.0) * 1e-9)] = 1.2
    stack = 5e-3 * ready / 1.2
    supply = -2.5 * stack
    return np.column_stack([time, supply, stack, 0.5 * stack, pd_req, ready])


def write(path, data, header=HEADER):
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_events_known_times(tmp_path):
    data = waveform([100.0, 500.0], [120.0, 80.0])
    columns = plots.read_wakeup(write(tmp_path / "w.txt", data))
    events = plots.wakeup_events(columns)
    assert len(events) == 2
    release, rise = events[0]
    assert release * 1e9 == pytest.approx(100.0, abs=0.5)
    assert (rise - release) * 1e9 == pytest.approx(120.0, abs=1.0)
    release, rise = events[1]
    assert release * 1e9 == pytest.approx(500.0, abs=0.5)
    assert (rise - release) * 1e9 == pytest.approx(80.0, abs=1.0)


def test_columns_keep_their_order_and_sign(tmp_path):
    data = waveform([100.0], [100.0])
    columns = plots.read_wakeup(write(tmp_path / "w.txt", data))
    assert columns["i(vvdd)"].min() == pytest.approx(-12.5e-3)
    assert columns["stack_i"].max() == pytest.approx(5e-3)
    assert columns["stack_q"].max() == pytest.approx(2.5e-3)


def test_ready_that_never_rises_gives_no_time(tmp_path):
    data = waveform([100.0, 500.0], [120.0, 400.0])
    columns = plots.read_wakeup(write(tmp_path / "w.txt", data))
    events = plots.wakeup_events(columns)
    assert not math.isnan(events[0][1])
    assert math.isnan(events[1][1])


def test_figure_is_written(tmp_path):
    data = waveform([100.0], [120.0])
    plots.wakeup_figure(write(tmp_path / "w.txt", data), tmp_path, "test")
    assert (tmp_path / "wakeup.png").stat().st_size > 0


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_wakeup(tmp_path / "none.txt")


def test_swapped_header(tmp_path):
    names = list(plots.WAKEUP_COLUMNS)
    names[2], names[3] = names[3], names[2]
    path = write(tmp_path / "w.txt", waveform([100.0], [120.0]), " ".join(names))
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_wakeup(path)


def test_short_row(tmp_path):
    path = write(tmp_path / "w.txt", waveform([100.0], [120.0]))
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="5 fields"):
        plots.read_wakeup(path)


def test_garbled_number(tmp_path):
    path = write(tmp_path / "w.txt", waveform([100.0], [120.0]))
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match=":21:"):
        plots.read_wakeup(path)


def test_truncated_file(tmp_path):
    path = write(tmp_path / "w.txt", waveform([100.0], [120.0])[:10])
    with pytest.raises(plots.PlotError, match="time points"):
        plots.read_wakeup(path)


def test_pd_req_never_released(tmp_path):
    data = waveform([], [])
    data[:, 5] = np.linspace(0.0, 1.2, len(data))
    columns = plots.read_wakeup(write(tmp_path / "w.txt", data))
    with pytest.raises(plots.PlotError, match="never"):
        plots.wakeup_events(columns)


def test_command_fails_on_missing_input(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "bench", "plots.py"), "wakeup",
         str(tmp_path / "none.txt"), str(tmp_path)],
        capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "missing" in result.stderr
    assert not (tmp_path / "wakeup.png").exists()
