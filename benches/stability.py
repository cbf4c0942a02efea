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

from angtrim.circuit import load_circuit  # noqa: E402

CELL      = "vthref"
AMPLIFIER = "opamp"
BREAK_PIN = "inn"
GATE_NODE = "stb_gate"
VPROBE    = "vstb_probe"
IPROBE    = "istb_probe"
LOADS_PF  = (0.5, 5.0)
SWEEP     = "dec 20 1m 1g"
BLOCK     = ROOT / "blocks" / "sky130A" / "vthref.yaml"
MOS_MODEL = re.compile(r"[np](fet|mos)", re.IGNORECASE)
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


def subcircuits(lines):
    """Pins and body lines of each subcircuit, by lower-case name."""
    found = {}
    current = None
    for line in lines:
        words = positional(line)
        if words[0] == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {current} has no .ends")
            if len(words) < 2:
                raise BenchError(f"unnamed subcircuit: {line}")
            current = words[1]
            if current in found:
                raise BenchError(f"subcircuit {current} is defined twice")
            found[current] = {"pins": words[2:], "body": []}
        elif words[0] == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current]["body"].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found


def mos_terminals(line):
    """Drain, gate, source, body and model of a MOS line, or None."""
    words = positional(line)
    if words[0].startswith("m") and len(words) >= 6:
        return words[1:5], words[5]
    if words[0].startswith("x") and len(words) == 6 and MOS_MODEL.search(words[5]):
        return words[1:5], words[5]
    return None, None


def instance_paths(cells, top, target):
    """Every instance path from the top cell down to the target cell."""
    paths = []

    def walk(name, path):
        if len(path) > 20:
            raise BenchError(f"subcircuits under {top} nest too deep")
        for line in cells[name]["body"]:
            words = positional(line)
            if not words[0].startswith("x") or words[-1] not in cells:
                continue
            if words[-1] == target:
                paths.append(path + [words[0]])
            else:
                walk(words[-1], path + [words[0]])

    walk(top, [])
    return paths


def break_loop(text):
    """Open the output loop at the op-amp's inverting gates.

    Returns the netlist with both probes in the op-amp, the instance path
    of the op-amp below the top cell, and the name and model of each
    Miller capacitor device (a MOS with drain, source and body joined).
    """
    lines = logical_lines(text)
    cells = subcircuits(lines)
    if CELL not in cells:
        raise BenchError(f"no .subckt {CELL} in the netlist")
    if AMPLIFIER not in cells:
        raise BenchError(f"no .subckt {AMPLIFIER} in the netlist, so the loop "
                         f"cannot be broken")
    if BREAK_PIN not in cells[AMPLIFIER]["pins"]:
        raise BenchError(f"{AMPLIFIER} has no pin {BREAK_PIN}")
    nodes = {word for line in cells[AMPLIFIER]["body"] for word in positional(line)[1:]}
    if GATE_NODE in nodes:
        raise BenchError(f"{AMPLIFIER} already has a node {GATE_NODE}")
    paths = instance_paths(cells, CELL, AMPLIFIER)
    if len(paths) != 1:
        raise BenchError(f"{CELL} holds {len(paths)} instances of {AMPLIFIER}, "
                         f"not exactly one")

    out = []
    gates = 0
    miller = []
    current = None
    for line in lines:
        words = positional(line)
        if words[0] == ".subckt":
            current = words[1]
        elif words[0] == ".ends" and current == AMPLIFIER:
            # The voltage probe joins the pin to the gates and the current
            # probe feeds the pin side. Both stay at zero AC until the
            # control block turns one of them on.
            out += [f"{VPROBE} {GATE_NODE} {BREAK_PIN} dc 0 ac 0",
                    f"{IPROBE} 0 {BREAK_PIN} dc 0 ac 0"]
            current = None
        elif current == AMPLIFIER:
            terminals, model = mos_terminals(line)
            if terminals is not None:
                drain, gate, source, body = terminals
                if gate == BREAK_PIN:
                    fields = line.split()
                    fields[2] = GATE_NODE
                    line = " ".join(fields)
                    gates += 1
                elif drain == source == body != gate:
                    miller.append((words[0], model))
        out.append(line)
    if gates == 0:
        raise BenchError(f"no gate in {AMPLIFIER} is on {BREAK_PIN}")
    if not miller:
        raise BenchError(f"{AMPLIFIER} has no MOS capacitor")
    return "\n".join(out) + "\n", ".".join(paths[0]), miller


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


def capacitance(scope, name, model):
    """cgg of one device. A kit MOS is an X line around one M device."""
    if name.startswith("m"):
        return f"@m.{scope}.{name}[cgg]"
    return f"@m.{scope}.{name}.m{model}[cgg]"


def deck(header, cells, pins, path, miller, code):
    instance, sources = top_instance(pins, code)
    scope = f"xdut.{path}"
    cgg = " + ".join(capacitance(scope, name, model) for name, model in miller)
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
        cells, path, miller = break_loop(text)
        pins = subcircuits(logical_lines(text))[CELL]["pins"]
        code = int(load_circuit(BLOCK).params["nominal_code"])

        # Tables of an earlier run in the folder would count as this one's.
        for old in folder.glob("stb_*"):
            old.unlink()
        broken = folder / "stability_cells.spice"
        broken.write_text("* stability_cells.spice  generated by benches/stability.py "
                          f"from {netlist.name}, loop open at {AMPLIFIER} pin "
                          f"{BREAK_PIN}\n" + cells)
        (folder / "stability.sp").write_text(
            deck(header.resolve(), broken.resolve(), pins, path, miller, code))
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
    except (BenchError, ValueError, KeyError, OSError) as error:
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
