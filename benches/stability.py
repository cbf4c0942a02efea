# ---------------------------------------------------------------------------
# stability.py  phase margin of the vthref output loop
# ---------------------------------------------------------------------------

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))
import nodeset  # noqa: E402

from angtrim.circuit import load_circuit  # noqa: E402

CELL      = "vthref"
BREAK_NET = "p"
OUTPUT    = "vref"
GATE_NODE = "stb_gate"
VPROBE    = "vstb_probe"
IPROBE    = "istb_probe"
LOADS_PF  = (0.5, 5.0)
SWEEP     = "dec 20 1m 1g"
BLOCK     = ROOT / "blocks" / "sky130A" / "vthref.yaml"
FAILURES  = ("aborted", "not available", "no such vector", "cannot")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, without comments or blanks."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def positional(line):
    return [word for word in line.lower().split() if "=" not in word]


def with_node(line, after):
    """The line with GATE_NODE put in after its positional word number `after`."""
    fields = line.split()
    places = [index for index, field in enumerate(fields) if "=" not in field]
    at = places[after] + 1
    return " ".join(fields[:at] + [GATE_NODE] + fields[at:])


def break_loop(text):
    """Open the output loop at every gate on the break net.

    The gates are found by net, so the same search serves the hierarchical
    schematic and a flat extracted netlist. Each subcircuit that holds such
    a gate, and every subcircuit above it, gets GATE_NODE as a pin of its
    own, and both probes sit in the top cell between GATE_NODE and the
    break net. Returns the netlist and the path, name and model of each
    Miller capacitor device (a MOS on the output with drain, source and
    body joined).
    """
    try:
        cells = nodeset.subcircuits(text)
        found = nodeset.placed_devices(cells, CELL)
    except nodeset.NodesetError as error:
        raise BenchError(str(error)) from None
    net = f"{nodeset.INSTANCE}.{BREAK_NET}"
    if net not in {name for device in found for name in device["nets"]}:
        raise BenchError(f"the netlist under test has no net {BREAK_NET} inside {CELL}, "
                         "so the loop cannot be broken")

    mos = [device for device in found if device["kind"] == "mos"]
    gates = [device for device in mos if device["nets"][1] == net]
    if not gates:
        raise BenchError(f"no gate inside {CELL} is on net {BREAK_NET}")

    # A subcircuit line stands for every instance of its subcircuit, so it
    # can only be moved when its gate is on the break net in all of them.
    moved = {(device["cell"], device["words"][0]) for device in gates}
    for device in mos:
        key = (device["cell"], device["words"][0])
        if key in moved and device["nets"][1] != net:
            raise BenchError(f"the gate of {key[1]} in {key[0]} is on {net} in one "
                             f"instance of {key[0]} and on {device['nets'][1]} in another")

    miller = [device for device in mos
              if device["nets"][0] == device["nets"][2] == device["nets"][3] != device["nets"][1]
              and OUTPUT in (device["nets"][0], device["nets"][1])]
    if not miller:
        raise BenchError(f"no MOS capacitor inside {CELL} is on {OUTPUT}")

    # subcircuits that pass the gate node up to the top cell
    threaded = {cell for cell, _ in moved} - {CELL}
    while True:
        parents = {name for name, cell in cells.items() if name != CELL
                   for words in cell["body"]
                   if words[0].startswith("x") and words[-1] in threaded}
        if parents <= threaded:
            break
        threaded |= parents
    for name in threaded | {CELL}:
        words = {word for line in cells[name]["body"] for word in line} | set(cells[name]["pins"])
        if GATE_NODE in words:
            raise BenchError(f"{name} already has a node {GATE_NODE}")

    out = []
    current = None
    for line in logical_lines(text):
        words = positional(line)
        if words[0] == ".subckt":
            current = words[1]
            if current in threaded:
                line = with_node(line, len(words) - 1)
        elif words[0] == ".ends" and current == CELL:
            # The voltage probe joins the break net to the gates and the
            # current probe feeds the break net. Both stay at zero AC until
            # the control block turns one of them on.
            out += [f"{VPROBE} {GATE_NODE} {BREAK_NET} dc 0 ac 0",
                    f"{IPROBE} 0 {BREAK_NET} dc 0 ac 0"]
            current = None
        elif words[0] == ".ends":
            current = None
        elif current is not None and (current, words[0]) in moved:
            fields = line.split()
            fields[2] = GATE_NODE
            line = " ".join(fields)
        elif words[0].startswith("x") and words[-1] in threaded:
            line = with_node(line, len(words) - 2)
        out.append(line)
    return "\n".join(out) + "\n", [(device["path"], device["words"][0], device["model"])
                                    for device in miller]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def top_instance(pins, code):
    """Instance line of the top cell and the sources on its trim pins."""
    trims = sorted(int(pin[4:]) for pin in pins if re.fullmatch(r"trim\d+", pin))
    if not trims or trims != list(range(len(trims))):
        raise BenchError(f"the trim pins of {CELL} are not trim0 to trimN: {pins}")
    if not 0 <= code < 2 ** len(trims):
        raise BenchError(f"code {code} does not fit {len(trims)} trim bits")
    for pin in ("vdd", "vss", "vref"):
        if pin not in pins:
            raise BenchError(f"{CELL} has no pin {pin}")

    nodes, sources = [], []
    for pin in pins:
        if pin == "vss":
            nodes.append("0")
        elif pin in ("vdd", "vref"):
            nodes.append(pin)
        elif re.fullmatch(r"ibias\d+", pin):
            nodes.append("vdd")
        elif re.fullmatch(r"trim\d+", pin):
            bit = (code >> int(pin[4:])) & 1
            nodes.append(pin)
            sources.append(f"v{pin} {pin} 0 {{vdd*{bit}}}")
        else:
            raise BenchError(f"pin {pin} of {CELL} has no connection in this bench")
    return f"xdut {' '.join(nodes)} {CELL}", sources


def capacitance(path, name, model):
    """cgg of one device. A kit MOS is an X line around one M device."""
    if name.startswith("m"):
        return f"@m.{path}.{name}[cgg]"
    return f"@m.{path}.{name}.m{model}[cgg]"


def deck(header, cells, pins, miller, code):
    instance, sources = top_instance(pins, code)
    scope = nodeset.INSTANCE
    cgg = " + ".join(capacitance(path, name, model) for path, name, model in miller)
    lines = [
        "* stability  loop gain of the vthref output loop by double injection",
        f'.include "{header}"',
        f'.include "{cells}"',
        instance,
        "vdd vdd 0 {vdd}",
        *sources,
        f"cload vref 0 {LOADS_PF[0]}p",
        ".control",
        "op",
        f"let miller = {cgg}",
        'echo "stability miller_f $&miller"',
    ]
    for index, load in enumerate(LOADS_PF):
        lines += [
            f"alter cload = {load}p",
            f"alter v.{scope}.{VPROBE} acmag = 1",
            f"alter i.{scope}.{IPROBE} acmag = 0",
            f"ac {SWEEP}",
            f"wrdata stb_voltage_{index} v({scope}.{GATE_NODE})",
            f"alter v.{scope}.{VPROBE} acmag = 0",
            f"alter i.{scope}.{IPROBE} acmag = 1",
            f"ac {SWEEP}",
            f"wrdata stb_current_{index} i(v.{scope}.{VPROBE})",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Loop gain and phase margin
# ---------------------------------------------------------------------------

def read_table(path):
    """Frequency and complex value of each row of a one-vector wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: unreadable line '{line.strip()}'")
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path.name}:{number}: expected frequency, real and "
                             f"imaginary part, got '{line.strip()}'")
        rows.append((values[0], complex(values[1], values[2])))
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds {len(rows)} points")
    for (low, _), (high, _) in zip(rows, rows[1:]):
        if not 0 < low < high:
            raise BenchError(f"{path.name}: frequencies do not rise ({low:g}, {high:g})")
    return rows


def loop_gain(voltage_run, current_run):
    """Loop gain T at each frequency from the two probe runs.

    voltage_run holds the gate-side voltage va with 1 V on the voltage
    probe. current_run holds ngspice's current through the voltage probe
    (out of the gate side) with 1 A into the pin side. Middlebrook's
    double injection then gives T = -(va - 1 - i)/(va - i).
    """
    if len(voltage_run) != len(current_run):
        raise BenchError(f"the probe runs hold {len(voltage_run)} and "
                         f"{len(current_run)} points")
    table = []
    for (frequency, gate), (other, probe) in zip(voltage_run, current_run):
        if not math.isclose(frequency, other, rel_tol=1e-6):
            raise BenchError(f"the probe runs differ in frequency ({frequency:g}, {other:g})")
        if gate == probe:
            raise BenchError(f"the loop gain is undefined at {frequency:g} Hz")
        table.append((frequency, -(gate - 1 - probe) / (gate - probe)))
    return table


def unwrapped_phase(table):
    phases = []
    for _, gain in table:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase = phases[-1] + (phase - phases[-1] + 180) % 360 - 180
        phases.append(phase)
    return phases


def crossovers(table):
    """Frequency and phase margin at every crossing of |T| = 1."""
    if any(gain == 0 for _, gain in table):
        raise BenchError("the loop gain is zero at some frequency")
    # A sign error in the loop shows as a phase near 180° at the lowest
    # frequency, where a sound loop sits between 0° and -90°.
    phases = unwrapped_phase(table)
    if abs(phases[0]) > 135:
        raise BenchError(f"the loop gain has a phase of {phases[0]:.1f}° at "
                         f"{table[0][0]:g} Hz, so the loop is not negative feedback")

    # log |T| and phase are interpolated linearly in log f
    found = []
    for index in range(len(table) - 1):
        (low, gain_low), (high, gain_high) = table[index], table[index + 1]
        level_low, level_high = math.log10(abs(gain_low)), math.log10(abs(gain_high))
        if (level_low > 0) == (level_high > 0):
            continue
        share = level_low / (level_low - level_high)
        frequency = low * (high / low) ** share
        phase = phases[index] + share * (phases[index + 1] - phases[index])
        found.append((frequency, 180 + phase))
    if not found:
        raise BenchError(f"|T| does not cross 1 between {table[0][0]:g} and "
                         f"{table[-1][0]:g} Hz")
    return found


def phase_margin(table):
    """The least phase margin over the crossings, with its frequency."""
    return min(crossovers(table), key=lambda crossing: crossing[1])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def simulate(folder, name):
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True,
                         text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = run.stdout + run.stderr
    (folder / "stability.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if line.lower().lstrip().startswith("error")
              or any(word in line.lower() for word in FAILURES)]
    if run.returncode != 0 or errors:
        raise BenchError(f"ngspice failed ({run.returncode}): "
                         f"{errors[0] if errors else 'see stability.log'}")
    return log


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        header = Path(setting("SIGNOFF_HEADER"))
        netlist = Path(setting("SIGNOFF_NETLIST"))
        for path in (folder, header, netlist):
            if not path.exists():
                raise BenchError(f"{path} is missing")
        text = netlist.read_text()
        cells, miller = break_loop(text)
        pins = nodeset.subcircuits(text)[CELL]["pins"]
        code = int(load_circuit(BLOCK).params["nominal_code"])

        # Tables of an earlier run in the folder would count as this one's.
        for old in folder.glob("stb_*"):
            old.unlink()
        broken = folder / "stability_cells.spice"
        broken.write_text("* stability_cells.spice  generated by benches/stability.py "
                          f"from {netlist.name}, loop open at the gates on {BREAK_NET}\n"
                          + cells)
        text = deck(header.resolve(), broken.resolve(), pins, miller, code)
        missing = nodeset.missing_probes(text, cells)
        if missing:
            raise BenchError(f"the broken netlist lacks {', '.join(missing)}, which the "
                             "bench probes")
        (folder / "stability.sp").write_text(text)
        log = simulate(folder, "stability.sp")

        found = re.findall(r"^stability miller_f (\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError("the Miller capacitance was not printed once")
        miller_pf = float(found[0]) * 1e12
        results = []
        for index, load in enumerate(LOADS_PF):
            table = loop_gain(read_table(folder / f"stb_voltage_{index}"),
                              read_table(folder / f"stb_current_{index}"))
            frequency, margin = phase_margin(table)
            results.append((load, margin, frequency))
    except (BenchError, nodeset.NodesetError, ValueError, KeyError, OSError) as error:
        print(f"stability: error: {error}", file=sys.stderr)
        return 1

    print(f"miller_pf = {miller_pf:.4g}")
    for load, margin, frequency in results:
        print(f"cload_pf = {load:g}")
        print(f"pm_deg = {margin:.2f}")
        print(f"ugf_khz = {frequency / 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
