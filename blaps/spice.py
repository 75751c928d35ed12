# ==============================================================================
# spice.py              channel decks and ngspice runs for command benches
# ==============================================================================

import hashlib
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"

# Blocks whose text decides the channel's response
BLOCKS = ("core", "bias", "hybrid", "reflect", "match", "wilkinson", "coil", "blaps")

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"transient op|gmin stepping failed|source stepping failed|"
                    r"no such vector|is not available|unknown subckt|can't find",
                    re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    """An ngspice run that gives no valid result."""


# The channel simulates the core as drawn: its layout script and the folding
# of the extraction set the netlist as much as circuit/core.spice does.
LAYOUT_SOURCES = (ROOT / "layout" / "core.py", ROOT / "layout" / "fold.py")


def netlist_digest():
    """sha256 over the channel's circuit files and the core's layout sources, in a fixed order."""
    digest = hashlib.sha256()
    for name in BLOCKS:
        path = CIRCUIT / f"{name}.spice"
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    for path in LAYOUT_SOURCES:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def environment():
    """Paths from the sign-off tool, or from a hand run's own files."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        raise SimulationError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    return pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder), float(os.environ.get("SIGNOFF_VDD", "1.2"))


# ------------------------------------------------------------------------------
# Channel fixture
# ------------------------------------------------------------------------------

def code_sources(vdd, code_i=0, code_q=0, sign_i=0, sign_q=0, direction=0, power_down=0):
    """Values of the DC sources on the channel's digital pins, by source name."""
    levels = {"vpd": power_down, "vdir": direction, "vsi": sign_i, "vsq": sign_q}
    levels |= {f"vci{bit}": (code_i >> bit) & 1 for bit in range(4)}
    levels |= {f"vcq{bit}": (code_q >> bit) & 1 for bit in range(4)}
    return {name: level * vdd for name, level in levels.items()}


def channel_fixture(header, netlist, vdd, ports=True):
    """Deck lines that hold one channel, its supply and its digital pins.

    The digital pins are fed through 100 ohm from DC sources, which the
    control section changes with alter.
    """
    lines = [f".include {header}", f".include {netlist}"]
    if not re.search(r"(?im)^\.subckt\s+coil\s", pathlib.Path(netlist).read_text()):
        lines.append(f".include {CIRCUIT / 'coil.spice'}")
    lines += [f".include {CIRCUIT / 'blaps.spice'}", f"vvdd vdd 0 {vdd}"]
    pins = ["pd", "dir", "code_i3", "code_i2", "code_i1", "code_i0",
            "code_q3", "code_q2", "code_q1", "code_q0", "sign_i", "sign_q"]
    names = {"pd": "vpd", "dir": "vdir", "sign_i": "vsi", "sign_q": "vsq"}
    names |= {f"code_i{bit}": f"vci{bit}" for bit in range(4)}
    names |= {f"code_q{bit}": f"vcq{bit}" for bit in range(4)}
    for pin in pins:
        lines += [f"{names[pin]} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} 100"]
    lines.append("xdut rfa rfb vdd 0 " + " ".join(pins) + " blaps")
    if ports:
        lines += ["vport1 rfa 0 dc 0 ac 1 portnum 1 z0 50",
                  "vport2 rfb 0 dc 0 ac 1 portnum 2 z0 50"]
    return lines


def alter_lines(values):
    return [f"alter {name} dc = {value:.6g}" for name, value in values.items()]


def state_loop(vdd, rows, commands):
    """Control lines that set every table row in both directions and run commands there.

    commands(direction, word, row) gives the lines for one state, with direction
    0 or 1 and word "fwd" or "bwd".
    """
    lines = []
    for direction, word in ((0, "fwd"), (1, "bwd")):
        for row in rows:
            lines += alter_lines(code_sources(
                vdd, code_i=row["code_i"], code_q=row["code_q"], sign_i=row["sign_i"],
                sign_q=row["sign_q"], direction=direction))
            lines += commands(direction, word, row)
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(deck_text, folder, name, minutes=30):
    """Write and run one deck; return its log text or raise SimulationError."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran out of its {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise SimulationError(f"ngspice exit code {done.returncode}; see {log}")
    found = ERRORS.search(text)
    if found:
        raise SimulationError(f"ngspice: '{found.group(0).strip()}'; see {log}")
    return text


def values(text, name):
    """Every 'name = number' that a deck printed, in order."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    try:
        return [float(value) for value in found]
    except ValueError as error:
        raise SimulationError(f"{name} is not a number: {error}") from None
