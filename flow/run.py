#!/usr/bin/env python3
# ==============================================================================
# run.py                sequencer through the stock flow, with figures
# ==============================================================================

import argparse
import hashlib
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

# The slow corner is the kit's only hot Liberty (125 C)
HOT = "slow"

# Files whose digest the power-down include carries, this script with its
# power settings among them
SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [CONFIG, SDC, pathlib.Path(__file__).resolve()]
INCLUDE_COMMAND = "make sequencer-pd"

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

# Power-down: clk runs at its 100 MHz, pd_req and rst_n are held high and
# every other input low, and the clock gate's enable is held low, which stops
# gclk. The enable is set on the cell's pin because OpenSTA takes a gated
# clock's activity from it and not from the state of pd.
foreach port [all_inputs -no_clocks] {{
  set duty [expr {{[get_name $port] in {{pd_req rst_n}} ? 1 : 0}}]
  set_power_activity -input_ports $port -activity 0 -duty $duty
}}
set_power_activity -pins [get_pins clock_gate/GATE] -activity 0 -duty 0
foreach corner {{slow fast}} {{
  sta::redirect_file_begin [file join {work} power_down_$corner.rpt]
  report_power -scene $corner -digits 4
  sta::redirect_file_end
}}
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


def read_text(path, what):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {what} {path}: {error}") from None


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
    for corner in CORNERS:
        (work / f"power_down_{corner}.rpt").unlink(missing_ok=True)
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
        antenna_report=tcl_path(work / "final_antennas.log"),
        work=tcl_path(work)))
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


# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

def power_totals(path):
    """Internal, switching, leakage and total power (W) of report_power's Total row."""
    text = read_text(path, "power report")
    rows = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", text, re.M)
    if len(rows) != 1:
        raise BenchError(f"no single Total row in power report {path}")
    internal, switching, leakage, total = (number(value, f"power in {path}") for value in rows[0])
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise BenchError(f"power report {path}: parts {rows[0][:3]} do not add up to {rows[0][3]}")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def liberty_voltage(path):
    text = read_text(path, "Liberty")
    found = re.findall(r"^\s*nom_voltage\s*:\s*([^;\s]+)\s*;", text, re.M)
    if len(found) != 1:
        raise BenchError(f"no single nom_voltage in {path}")
    voltage = number(found[0], f"nom_voltage of {path}")
    if voltage <= 0:
        raise BenchError(f"nom_voltage of {path} is {voltage}")
    return voltage


def power_down(work, env):
    """Power-down currents in uA: leakage, dynamic and total at the hot corner, total at the fast one."""
    library = pathlib.Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    currents = {}
    for corner, liberty in CORNERS.items():
        power = power_totals(work / f"power_down_{corner}.rpt")
        scale = 1e6 / liberty_voltage(library / liberty)
        currents[corner] = {"leakage": power["leakage"] * scale,
                            "dynamic": (power["internal"] + power["switching"]) * scale,
                            "total": power["total"] * scale}
    return currents


# ------------------------------------------------------------------------------
# Power-down include for the wakeup bench
# ------------------------------------------------------------------------------

def sources_digest(paths=None):
    """SHA-256 over each file's path from the root, a zero byte and its contents."""
    digest = hashlib.sha256()
    for path in paths or SOURCES:
        path = pathlib.Path(path)
        digest.update(str(path.relative_to(ROOT)).encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def committed_sources():
    """The commit that holds the flow's sources; refuses uncommitted changes."""
    names = [str(path.relative_to(ROOT)) for path in SOURCES]
    status = subprocess.run(["git", "status", "--porcelain", "--"] + names, cwd=ROOT,
                            capture_output=True, text=True)
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0 or head.returncode != 0:
        raise BenchError(f"git cannot name the commit: {status.stderr.strip()} {head.stderr.strip()}")
    if status.stdout.strip():
        raise BenchError("uncommitted changes in the flow's sources:\n" + status.stdout.rstrip())
    return head.stdout.strip()


def include_text(currents, commit, digest):
    hot = currents[HOT]
    names = " ".join(str(path.relative_to(ROOT)) for path in SOURCES)
    lines = [
        f"* Generated by `{INCLUDE_COMMAND}` (python3 flow/run.py --include) on commit {commit}; do not edit.",
        f"* Liberty corner {CORNERS[HOT]}, the kit's only hot corner",
        f"* sources sha256 {digest}",
        f"* sources {names}",
        "* " + "=" * 78,
        "* sequencer_pd.spice    sequencer current in power-down, from the flow",
        "* " + "=" * 78,
        "*",
        f"* leakage {hot['leakage']:.3f} uA, clock and flip-flops {hot['dynamic']:.3f} uA at 125 C;",
        f"* {currents['fast']['total']:.3f} uA in all on {CORNERS['fast']}",
        "",
        f".param sequencer_pd_ua={hot['total']:.3f}",
    ]
    return "\n".join(lines) + "\n"


def read_include(path):
    """(digest, sequencer_pd_ua) of a power-down include; raises BenchError on a damaged file."""
    text = read_text(path, "power-down include")
    digests = re.findall(r"^\* sources sha256 ([0-9a-f]{64})$", text, re.M)
    values = re.findall(r"^\.param sequencer_pd_ua=(\S+)$", text, re.M)
    if not text.startswith(f"* Generated by `{INCLUDE_COMMAND}`") or len(digests) != 1 or len(values) != 1:
        raise BenchError(f"{path} is not a power-down include written by {INCLUDE_COMMAND}")
    value = number(values[0], f"sequencer_pd_ua in {path}")
    if value < 0:
        raise BenchError(f"sequencer_pd_ua in {path} is {value}")
    return digests[0], value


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

def main(argv=None):
    parser = argparse.ArgumentParser(description="runs the sequencer through the stock flow")
    parser.add_argument("--include", type=pathlib.Path,
                        help="also write the power-down include for the wakeup bench here")
    options = parser.parse_args(argv)

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    env = flow_environment(work)
    stage = f"{PLATFORM}/{DESIGN}/base"
    try:
        if options.include:
            commit = committed_sources()
            digest = sources_digest()
        prepare(work)
        run_flow(work, env)
        setup, hold, antennas = timing(work, env, work / "results" / stage)
        drc = route_violations(work / "reports" / stage)
        currents = power_down(work, env)
        if options.include:
            if sources_digest() != digest:
                raise BenchError("the flow's sources changed during the run")
            options.include.write_text(include_text(currents, commit, digest))
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {drc + antennas}")
    print(f"pd_leakage_ua = {currents[HOT]['leakage']:.3f}")
    print(f"pd_dynamic_ua = {currents[HOT]['dynamic']:.3f}")
    print(f"pd_current_ua = {currents[HOT]['total']:.3f}")
    print(f"pd_current_fast_ua = {currents['fast']['total']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
