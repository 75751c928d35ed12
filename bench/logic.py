#!/usr/bin/env python3
# ==============================================================================
# logic.py              sequencer logic and reset benches in Icarus
# ==============================================================================

import csv
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

SEED   = 2718
CYCLES = 25000

SOURCES = ["rtl/sequencer.sv", "rtl/phase_lut.sv"]
TABLE   = ROOT / "blaps" / "code_table.csv"
WORDS   = 64
BENCHES = {"sequencer_bench": "tests/logic/sequencer_bench.sv",
           "reset_bench":     "tests/logic/reset_bench.sv"}
REPORT  = 20


class BenchError(Exception):
    pass


# Quoted tool output is indented with a marker, so that none of its lines
# reads as a figure.
def quote(text):
    return "".join(f"\n  > {line}" for line in text.strip().splitlines()[-20:])


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def kit_cells():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return root / "libs.ref" / "sg13g2_stdcell" / "verilog"


# Same extraction as the sequencer make rule: only the clock-gate cell is
# taken, because the rest of the model file makes Icarus warn on every edge.
def clock_gate(folder):
    source = kit_cells() / "sg13g2_stdcell.v"
    lines, keep = ["`timescale 1ns/10ps"], False
    try:
        for line in source.read_text().splitlines():
            if line.startswith("module sg13g2_lgcp_1 "):
                keep = True
            if keep:
                lines.append(line)
                if line.startswith("endmodule"):
                    break
    except OSError as error:
        raise BenchError(f"cannot read {source}: {error}")
    if not lines[-1].startswith("endmodule"):
        raise BenchError(f"no complete sg13g2_lgcp_1 in {source}")
    path = folder / "sg13g2_lgcp_1.v"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Code table for the reference model
# ------------------------------------------------------------------------------

# The model reads the code table itself, as a memory file of 10-bit entries
# {sign_i, sign_q, code_i, code_q}, so that a wrong look-up table in the RTL
# shows up as a difference against the model.
def table_file(folder, source=TABLE):
    try:
        lines = pathlib.Path(source).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {source}: {error}")
    rows = list(csv.DictReader(line for line in lines if line and not line.startswith("#")))
    words = []
    for state, row in enumerate(rows):
        try:
            values = [int(row[name]) for name in ("state", "sign_i", "sign_q", "code_i", "code_q")]
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{source}: row {state} is not a code table row: {row}") from None
        number, sign_i, sign_q, code_i, code_q = values
        if number != state or sign_i not in (0, 1) or sign_q not in (0, 1) \
                or not 0 <= code_i < 16 or not 0 <= code_q < 16:
            raise BenchError(f"{source}: row {state} is out of order or out of range: {row}")
        words.append(sign_i << 9 | sign_q << 8 | code_i << 4 | code_q)
    if len(words) != WORDS:
        raise BenchError(f"{source} holds {len(words)} states, not {WORDS}")
    path = folder / "phase_table.hex"
    path.write_text("".join(f"{word:03x}\n" for word in words))
    return path


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def build(name, bench, folder, cells):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", name, "-o", str(image), str(ROOT / bench)]
    command += [str(ROOT / source) for source in SOURCES] + [str(cell) for cell in cells]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"{name} does not build:{quote(result.stdout + result.stderr)}")
    return image


def simulate(name, image, folder, arguments, prefix):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments,
                            capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{name} exits with {result.returncode}:{quote(text)}")
    if not re.search(rf"^{prefix}_done$", text, re.MULTILINE):
        raise BenchError(f"{name} ends early:{quote(text)}")
    return text


def count(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(found)}")
    return int(found[0])


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        cells = [clock_gate(folder), kit_cells() / "sg13g2_udp.v"]
        table = table_file(folder)
        images = {name: build(name, bench, folder, cells) for name, bench in BENCHES.items()}

        logic = simulate("sequencer_bench", images["sequencer_bench"], folder,
                         [f"+seed={SEED}", f"+cycles={CYCLES}", f"+table={table.name}"], "bench")
        reset = simulate("reset_bench", images["reset_bench"], folder, [], "reset")

        failures = count(logic, "bench_failures") + count(reset, "reset_wrong")
        cycles = count(logic, "bench_cycles")
        unknown = count(reset, "reset_unknown")
        if cycles < CYCLES:
            raise BenchError(f"{cycles} cycles checked, {CYCLES} planned")
        if count(reset, "reset_samples") == 0:
            raise BenchError("reset bench took no samples")
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    reports = [line for line in logic.splitlines() + reset.splitlines()
               if line.startswith(("FAIL", "UNKNOWN", "WRONG"))]
    for line in reports[:REPORT]:
        print(line, file=sys.stderr)

    print(f"failures = {failures}")
    print(f"cycles = {cycles}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
