# ==============================================================================
# test_path_coupling.py     I-Q coupling moved to ground
# ==============================================================================

import re
import subprocess
import sys

from bench import path_coupling

NETLIST = """.subckt core ia qa gib gqa vss
Cw1 ia qa 1e-15
Cw2 gib gqa 2e-15
Cw3 ia vg1 3e-15
Cw4 ia ib 4e-15
.ends core
"""


def test_cross_capacitors_move_to_ground():
    text, moved = path_coupling.decouple(NETLIST)
    assert moved == 2
    assert "Cw1_a ia vss 1e-15" in text and "Cw1_b qa vss 1e-15" in text
    assert "Cw2_a gib vss 2e-15" in text and "Cw2_b gqa vss 2e-15" in text
    assert "Cw3 ia vg1 3e-15" in text and "Cw4 ia ib 4e-15" in text


def test_chosen_nets_keep_other_coupling():
    text, moved = path_coupling.decouple(NETLIST, re.compile(r"^g[iq][ab]$"))
    assert moved == 1
    assert "Cw1 ia qa 1e-15" in text and "Cw2_a gib vss 2e-15" in text


def test_netlist_without_coupling_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core ia ib vss\nCw1 ia ib 1e-15\n.ends core\n")
    done = subprocess.run([sys.executable, "bench/path_coupling.py", str(path)], capture_output=True, text=True)
    assert done.returncode == 1 and "no capacitor" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, "bench/path_coupling.py", str(tmp_path / "absent.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1
