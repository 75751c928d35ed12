#!/usr/bin/env python3
# ==============================================================================
# run.py                sequencer through the stock flow, with figures
# ==============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORES = 2
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# ------------------------------------------------------------------------------
# Run-time scripts for the flow
# ------------------------------------------------------------------------------

# Metal1 to Metal5 follow the 0.48 um site and the 0.42 um row grid
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# Both corners on the routed design with the flow's extracted parasitics
TIMING = """\
define_corners slow fast
read_liberty -corner slow {slow_lib}
read_liberty -corner fast {fast_lib}
read_db {odb}
read_sdc {sdc}
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_propagated_clock [all_clocks]
read_spef -corner slow {spef}
read_spef -corner fast {spef}

foreach corner {{slow fast}} {{
  puts "figure setup $corner [sta::worst_slack -max -scene $corner]"
  puts "figure hold $corner [sta::worst_slack -min -scene $corner]"
}}
puts "figure antenna [check_antennas -report_file {antenna_report}]"
"""

FLOW_FOLDERS = ("logs", "objects", "reports", "results")


class BenchError(Exception):
    pass


def tcl_path(path):
    return "{" + str(path) + "}"


def run(command, log, env, folder):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=folder, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def required(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def prepare(work):
    work.mkdir(parents=True, exist_ok=True)

    # Start from nothing so that make never reuses a stale stage
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    (work / "tracks.tcl").write_text(TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)


def flow_environment(work):
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")

    # Yosys's abc hangs on a long TMPDIR
    env["TMPDIR"] = "/tmp"
    env["NUM_CORES"] = str(CORES)
    env["WORK_HOME"] = str(work)
    for name in ("DESIGN_CONFIG", "FLOW_VARIANT", "PLATFORM", "DESIGN_NAME", "SDC_FILE"):
        env.pop(name, None)
    return env


def run_flow(work, env):
    makefile = pathlib.Path(env["FLOW_HOME"]) / "Makefile"
    required(makefile)
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", "finish"]
    run(command, work / "flow.log", env, work)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def timing(work, env, results):
    library = pathlib.Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    script = work / "final_timing.tcl"
    script.write_text(TIMING.format(
        slow_lib=tcl_path(required(library / CORNERS["slow"])),
        fast_lib=tcl_path(required(library / CORNERS["fast"])),
        odb=tcl_path(required(results / "6_final.odb")),
        spef=tcl_path(required(results / "6_final.spef")),
        sdc=tcl_path(required(SDC)),
        antenna_report=tcl_path(work / "final_antennas.log")))
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)]
    text = run(command, work / "final_timing.log", env, work)

    found = {}
    for kind, corner, value in re.findall(r"^figure (setup|hold) (slow|fast) (\S+)$", text, re.M):
        found[(kind, corner)] = number(value, f"{kind} slack at {corner}")
    antenna = re.findall(r"^figure antenna (\d+)$", text, re.M)
    if len(found) != 2 * len(CORNERS) or len(antenna) != 1:
        raise BenchError(f"slacks or antenna count not found in {work / 'final_timing.log'}")

    # An unconstrained design gives an infinite slack
    for key, value in found.items():
        if abs(value) > 1e3:
            raise BenchError(f"{key[0]} slack at {key[1]} is {value}, no path was timed")

    setup = min(found[("setup", corner)] for corner in CORNERS)
    hold = min(found[("hold", corner)] for corner in CORNERS)
    return setup, hold, int(antenna[0])


def route_violations(reports):
    text = required(reports / "5_route_drc.rpt").read_text(errors="replace")
    return len(re.findall(r"^\s*violation type:", text, re.M))


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is {text}")
    return value


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    env = flow_environment(work)
    stage = f"{PLATFORM}/{DESIGN}/base"
    try:
        prepare(work)
        run_flow(work, env)
        setup, hold, antennas = timing(work, env, work / "results" / stage)
        drc = route_violations(work / "reports" / stage)
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
