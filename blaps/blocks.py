# ==============================================================================
# blocks.py             block and channel decks at one corner
# ==============================================================================

import pathlib

import numpy as np

from . import measure, model, spice

MINUTES      = 10
SWEEP        = "sp lin 9 13e9 15e9 0"
CENTER_HZ    = (measure.CENTER_HZ,)
BAND_HZ      = (measure.BAND_HZ[0], measure.CENTER_HZ, measure.BAND_HZ[1])

# ------------------------------------------------------------------------------
# Channel partition
# ------------------------------------------------------------------------------
# Each block is cut out of the whole channel: its instances move onto port
# nets, and every net it was cut from is terminated in 50 ohm. Core and bias
# stay whole in every deck, so each pair, switch and gate resistor keeps its
# own bias. A wire load on a net between two blocks goes with one of them.

BLOCKS = {
    "hybrid":    (("xhybrid", "xload", "xwhi", "xwhq"),             ("rfa", "hi", "hq")),
    "section_i": (("xmatchia", "xmatchib", "xwbmi"),                 ("hi", "bmi")),
    "section_q": (("xmatchqa", "xmatchqb", "xwbmq"),                 ("hq", "bmq")),
    "bm_i":      (("xbmi", "xreflectit", "xreflectic", "xwbmio"),   ("bmi", "bmio")),
    "bm_q":      (("xbmq", "xreflectqt", "xreflectqc", "xwbmqo"),   ("bmq", "bmqo")),
    "wilkinson": (("xwilkinson",),                                  ("rfb", "bmio", "bmqo")),
}
SHARED = ("xcore", "xbias")
OUTER  = ("rfa", "rfb")


def statements(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in pathlib.Path(path).read_text().splitlines():
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise spice.SimulationError(f"{path}: continuation before any statement")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def instances(path=spice.CIRCUIT / "blaps.spice"):
    """{name: tokens} of every instance of the channel's top level."""
    found, inside = {}, False
    for text in statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1].lower() == "blaps":
            inside = True
        elif keyword == ".ends" and inside:
            return found
        elif inside:
            found[keyword] = words
    raise spice.SimulationError(f"{path}: no whole .subckt blaps")


def nets(words):
    """Net positions of an instance: everything between name and cell."""
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return range(1, end - 1)


def check_partition(channel):
    """Every instance of the channel sits in exactly one block or in SHARED."""
    placed = [name for members, _ in BLOCKS.values() for name in members] + list(SHARED)
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    missing = sorted(set(channel) - set(placed))
    unknown = sorted(set(placed) - set(channel))
    if doubled or missing or unknown:
        raise spice.SimulationError(f"channel partition: doubled {doubled}, "
                                    f"not placed {missing}, not in the channel {unknown}")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fixture(header, netlist, vdd):
    """Supply and digital pin sources of the channel bench, without the channel."""
    lines = spice.channel_fixture(header, netlist, vdd, ports=False)
    kept = [line for line in lines if not line.startswith("xdut ") and not line.endswith("blaps.spice")]
    if len(lines) - len(kept) != 2:
        raise spice.SimulationError("channel fixture changed: no single xdut and blaps include")
    return kept


def cut(channel, block):
    """Channel lines with one block between port nets, and its terminations."""
    members, ports = BLOCKS[block]
    renamed = {net: f"port{number}" for number, net in enumerate(ports, start=1)}
    renamed["vss"] = "0"
    lines, touched = [], set()
    for name, words in channel.items():
        words = list(words)
        for index in nets(words):
            if name in members:
                words[index] = renamed.get(words[index], words[index])
            elif words[index] == "vss":
                words[index] = "0"
            else:
                touched.add(words[index])
        lines.append(" ".join(words))

    # cut nets
    for net in sorted((set(ports) | set(OUTER)) & touched):
        lines.append(f"rcut_{net} {net} 0 50")

    # ports
    for number in range(1, len(ports) + 1):
        lines.append(f"vport{number} port{number} 0 dc 0 ac 1 portnum {number} z0 50")
    return lines


def block_deck(header, netlist, vdd, channel, block, settings, folder, bias):
    """One block over the band at each (file name, pin settings) pair."""
    count = len(BLOCKS[block][1])
    vectors = [f"s_{row}_{column}" for row in range(1, count + 1) for column in range(1, count + 1)]
    lines = [f"* {block} alone in the channel"] + fixture(header, netlist, vdd) + cut(channel, block)
    lines += [".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames"]
    for name, pins in settings:
        lines += spice.alter_lines(spice.code_sources(vdd, **pins))
        lines += [SWEEP, f"wrdata {folder}/{name}.txt " + " ".join(vectors)]
        lines += bias.lines(pins.get("direction", 0), pins.get("code_i", 0), pins.get("code_q", 0))
        lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_settings(block):
    """(file name, pin settings) of every run of one block."""
    if block == "hybrid":
        return [(pathlib.Path(model.hybrid_file()).stem, {})]
    if block == "wilkinson":
        return [(pathlib.Path(model.wilkinson_file()).stem, {})]
    kind, path = block.split("_")
    runs = []
    for direction, word in enumerate(model.DIRECTIONS):
        if kind == "section":
            for code in range(model.CODES):
                runs.append((pathlib.Path(model.section_file(path, word, code)).stem,
                             {f"code_{path}": code, "direction": direction}))
        else:
            for sign in range(model.SIGNS):
                runs.append((pathlib.Path(model.bm_file(path, word, sign)).stem,
                             {f"sign_{path}": sign, "direction": direction}))
    return runs


def channel_sweep(points):
    """One sp analysis over evenly spaced points in Hz."""
    if len(points) == 0 or not np.allclose(points, np.linspace(points[0], points[-1], len(points)),
                                           rtol=measure.TOLERANCE, atol=0):
        raise spice.SimulationError(f"channel points {points} are not evenly spaced")
    return f"sp lin {len(points)} {points[0]:.6g} {points[-1]:.6g} 0"


def channel_deck(header, netlist, vdd, rows, bias, points=CENTER_HZ):
    """The transistor channel at each point, every state in both directions."""
    labels = ", ".join(f"{point / 1e9:g}" for point in points)
    lines = [f"* channel states at {labels} GHz"] + spice.channel_fixture(header, netlist, vdd)
    lines += [".control", "set num_threads=1", "set noaskquit", spice.STEP_AT_ONCE]
    vectors = ("s_2_1", "s_1_2")

    # ngspice holds a one-point result as a scalar and refuses an index on it
    def readout(direction, word, row):
        commands, names = [channel_sweep(points)], []
        for index in range(len(points)):
            at = f"[{index}]" if len(points) > 1 else ""
            commands += [f"let point_hz_{index} = real(frequency{at})",
                         f"let gain_real_{index} = real({vectors[direction]}{at})",
                         f"let gain_imag_{index} = imag({vectors[direction]}{at})"]
            names += [f"point_hz_{index}", f"gain_real_{index}", f"gain_imag_{index}"]
        return commands + ["print " + " ".join(names), *bias.lines(direction, row["code_i"], row["code_q"]),
                           "destroy all"]

    lines += spice.state_loop(vdd, rows, readout)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_table(path, ports):
    """S of shape (points, ports, ports) from one wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: missing")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    expected = ["frequency"] + [f"s_{row}_{column}" for row in range(1, ports + 1)
                                for column in range(1, ports + 1) for _ in (0, 1)]
    if [name.lower() for name in names] != expected:
        raise spice.SimulationError(f"{path}: columns {names[:4]}... are not those of a {ports}-port")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    if data.shape != (model.FREQUENCIES_HZ.size, len(expected)):
        raise spice.SimulationError(f"{path}: table of shape {data.shape}")
    if not np.allclose(data[:, 0], model.FREQUENCIES_HZ, rtol=model.TOLERANCE, atol=0):
        raise spice.SimulationError(f"{path}: frequencies are not the model's grid")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return values.reshape(-1, ports, ports)


def simulate_block(header, netlist, vdd, channel, block, folder):
    """Run one block's deck and write its Touchstone files."""
    settings = block_settings(block)
    tables = folder / "tables"
    bias = spice.BiasCheck(prefix="")
    spice.run(block_deck(header, netlist, vdd, channel, block, settings, tables, bias), folder,
              f"model_{block}", MINUTES, bias=bias)
    ports = len(BLOCKS[block][1])
    for name, _ in settings:
        model.write_block(folder / "blocks", f"{name}.s{ports}p", read_table(tables / f"{name}.txt", ports))


def channel_gains(text, count, points=CENTER_HZ):
    """Gains of shape (count, points) from a channel log, in the order printed.

    Every analysis must print its frequency, real and imaginary part at each
    point, or the run is refused.
    """
    gains = np.empty((count, len(points)), dtype=complex)
    for index, point in enumerate(points):
        found = {name: spice.values(text, f"{name}_{index}") for name in ("point_hz", "gain_real", "gain_imag")}
        short = {name: len(values) for name, values in found.items() if len(values) != count}
        if short:
            raise spice.SimulationError(f"expected {count} channel values at {point / 1e9:g} GHz, found {short}")
        frequency = np.array(found["point_hz"])
        if not np.allclose(frequency, point, rtol=measure.TOLERANCE, atol=0):
            raise spice.SimulationError(f"channel point {index} is not at {point / 1e9:g} GHz")
        gains[:, index] = np.array(found["gain_real"]) + 1j * np.array(found["gain_imag"])
    if not np.all(np.isfinite(gains)):
        raise spice.SimulationError("channel gains hold NaN or infinity")
    return gains


def simulate_channel_points(header, netlist, vdd, rows, folder, points=BAND_HZ):
    """Forward S21 and backward S12 of every row, each of shape (rows, points)."""
    bias = spice.BiasCheck()
    text = spice.run(channel_deck(header, netlist, vdd, rows, bias, points), folder, "model_channel", MINUTES,
                     bias=bias)
    gains = channel_gains(text, 2 * len(rows), points)
    return gains[:len(rows)], gains[len(rows):]


def simulate_channel(header, netlist, vdd, rows, folder):
    """Forward S21 and backward S12 at 14 GHz of every row."""
    forward, backward = simulate_channel_points(header, netlist, vdd, rows, folder, CENTER_HZ)
    return forward[:, 0], backward[:, 0]


def simulate_blocks(header, netlist, vdd, folder):
    """Every block of the channel at one corner, read back as model.Blocks."""
    folder = pathlib.Path(folder).resolve()
    channel = instances()
    check_partition(channel)
    for name in ("tables", "blocks"):
        (folder / name).mkdir(parents=True, exist_ok=True)
        for stale in (folder / name).iterdir():
            stale.unlink()

    for block in BLOCKS:
        simulate_block(header, netlist, vdd, channel, block, folder)
    return model.read_blocks(folder / "blocks")
