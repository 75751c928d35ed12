# ==============================================================================
# spice.py              channel decks and ngspice runs for command benches
# ==============================================================================

import hashlib
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"

# Blocks whose text decides the channel's response
BLOCKS = ("core", "bias", "hybrid", "reflect", "match", "wilkinson", "coil", "blaps")

# The transient fallback can stop on a point that has not settled, so it is
# refused outright. A point found by gmin or source stepping is accepted only
# with a bias check of the same run (BiasCheck).
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"transient op|source stepping failed|"
                    r"no such vector|is not available|unknown subckt|can't find",
                    re.IGNORECASE | re.MULTILINE)
STEPPING = re.compile(r"gmin stepping|source stepping", re.IGNORECASE)

# Newton's method from zero gives NaN in every state (design note 31), and
# with itl1 = 300 it spent nearly half of each operating point's iterations
# before gmin stepping began. noopiter starts gmin stepping at once.
STEP_AT_ONCE = "option noopiter"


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

def run(deck_text, folder, name, minutes=30, bias=None):
    """Write and run one deck; return its log text or raise SimulationError.

    bias is the BiasCheck whose lines the deck carries after each analysis.
    """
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
    try:
        summary = judge(text, bias)
    except SimulationError as error:
        raise SimulationError(f"{error}; see {log}") from None
    if summary:
        print(f"{name}: {summary}", file=sys.stderr)
    return text


def judge(text, bias=None):
    """Refuse a failed run's log; return the bias check's summary, if any."""
    found = ERRORS.search(text)
    if found:
        raise SimulationError(f"ngspice: '{found.group(0).strip()}'")
    if bias is None:
        stepped = STEPPING.search(text)
        if stepped:
            raise SimulationError(f"ngspice: '{stepped.group(0)}' found an operating point "
                                  "that no bias check confirms")
        return ""
    return bias.check(text)


def values(text, name):
    """Every 'name = number' that a deck printed, in order."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    try:
        return [float(value) for value in found]
    except ValueError as error:
        raise SimulationError(f"{name} is not a number: {error}") from None


# ------------------------------------------------------------------------------
# Bias check
# ------------------------------------------------------------------------------
# Newton's method from zero fails in every state of the channel, so every
# operating point is found by gmin or source stepping (design note 31). The
# reference loop also has a zero-current solution, so each analysis reads
# the reference branch and the DC current into each pair port, and the run
# is refused unless they match the design (design note 32).

REFERENCE_A    = 45e-6          # reference branch at typical
REFERENCE_BAND = (0.5, 1.6)     # of REFERENCE_A, over corners and mismatch
REPLICA        = 8              # stack over top-gate replica
STACK_BAND     = (0.5, 3.0)     # active stack over REPLICA x code x reference
IDLE_SHARE     = 0.01           # idle stack, of the full-code REPLICA x 15 x reference
FULL_CODE      = 15
PORTS          = ("ia", "ib", "qa", "qb")


class BiasCheck:
    """Control lines that read the bias after each analysis, and their check.

    prefix is the channel's instance path ("xdut." in the channel fixture, ""
    where bias and core sit at the top). Each port's current is that of its
    vdd feed plus its switch to vg1, so it holds the whole stack current
    whatever names the core's devices carry.
    """

    def __init__(self, prefix="xdut."):
        self.prefix = prefix
        self.states = []

    def device(self, path, kind):
        return f"@n.{self.prefix}xbias.{path}.nsg13_lv_{kind}[ids]"

    def lines(self, direction, code_i=0, code_q=0):
        """Lines for one analysis, in the order of the deck's analyses."""
        self.states.append((direction, code_i, code_q))
        lines = [f"let bias_reference = {self.device('xref.xn2', 'nmos')}"]
        for port in PORTS:
            lines.append(f"let bias_{port} = {self.device('xf' + port, 'pmos')}"
                         f" + {self.device('xg' + port + '.xn', 'nmos')}"
                         f" - {self.device('xg' + port + '.xp', 'pmos')}")
        return lines + ["print bias_reference " + " ".join(f"bias_{port}" for port in PORTS)]

    def check(self, text):
        """Summary of every analysis's bias, or SimulationError naming the first misses."""
        return check_bias(self.states, read_bias(text, len(self.states)))


def read_bias(text, count):
    """[{name: current}] of each analysis, from the printed bias lines."""
    if count == 0:
        raise SimulationError("the deck reads no bias")
    columns = {name: values(text, f"bias_{name}") for name in ("reference",) + PORTS}
    for name, found in columns.items():
        if len(found) != count:
            raise SimulationError(f"expected {count} bias_{name} values, found {len(found)}")
    return [{name: found[index] for name, found in columns.items()} for index in range(count)]


def check_bias(states, currents):
    """Check the reference and every stack in each (direction, code_i, code_q) state."""
    if len(states) != len(currents) or not states:
        raise SimulationError(f"{len(states)} states against {len(currents)} bias reads")
    low, high = (REFERENCE_A * factor for factor in REFERENCE_BAND)
    misses, references, ratios, idles = [], [], [], []
    for number, ((direction, code_i, code_q), read) in enumerate(zip(states, currents)):
        where = f"analysis {number + 1} ({'fwd' if direction == 0 else 'bwd'}, codes {code_i} and {code_q})"
        if not all(math.isfinite(value) for value in read.values()):
            misses.append(f"{where}: a bias read is not a number")
            continue
        reference = read["reference"]
        references.append(reference)
        if not low <= reference <= high:
            misses.append(f"{where}: reference {reference * 1e6:.3g} uA outside {low * 1e6:.3g} to {high * 1e6:.3g} uA")
            continue
        idle_limit = IDLE_SHARE * REPLICA * FULL_CODE * reference
        for path, code in (("i", code_i), ("q", code_q)):
            active, idle = (f"{path}b", f"{path}a") if direction == 0 else (f"{path}a", f"{path}b")
            idles.append(abs(read[idle]))
            if abs(read[idle]) > idle_limit:
                misses.append(f"{where}: idle {path.upper()} stack {read[idle] * 1e6:.3g} uA, "
                              f"over {idle_limit * 1e6:.3g} uA")
            if code == 0:
                idles.append(abs(read[active]))
                if abs(read[active]) > idle_limit:
                    misses.append(f"{where}: {path.upper()} stack at code 0 carries {read[active] * 1e6:.3g} uA, "
                                  f"over {idle_limit * 1e6:.3g} uA")
                continue
            ratio = read[active] / (REPLICA * code * reference)
            ratios.append(ratio)
            if not STACK_BAND[0] <= ratio <= STACK_BAND[1]:
                misses.append(f"{where}: {path.upper()} stack {read[active] * 1e3:.3g} mA is {ratio:.3g} times "
                              f"{REPLICA} x code x reference, outside {STACK_BAND[0]:g} to {STACK_BAND[1]:g}")
    if misses:
        shown = "; ".join(misses[:4])
        more = f" and {len(misses) - 4} more" if len(misses) > 4 else ""
        raise SimulationError(f"bias check failed in {len(misses)} places: {shown}{more}")
    text = (f"bias checked in {len(states)} operating points: reference {min(references) * 1e6:.4g} to "
            f"{max(references) * 1e6:.4g} uA (band {low * 1e6:.3g} to {high * 1e6:.3g} uA)")
    if ratios:
        text += (f", active stacks {min(ratios):.3g} to {max(ratios):.3g} times {REPLICA} x code x reference "
                 f"(band {STACK_BAND[0]:g} to {STACK_BAND[1]:g})")
    return text + f", idle and code-0 stacks at most {max(idles) * 1e6:.3g} uA ({IDLE_SHARE:.0%} of full code)"
