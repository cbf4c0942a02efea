# ---------------------------------------------------------------------------
# regions.py  operating region of every transistor of vthref
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

from .blockspec import BlockError
from .circuit import TEMPLATE_DIR, Writer, load_circuit
from .kit import KitError, load_kit
from .spice import OPTIONS, PROCESSES, SpiceError, header, netlist, run

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "blocks"
WORK = ROOT / "build" / "regions"
BOLTZMANN_Q = 8.617333e-5          # V/K
KELVIN = 273.15

# Limits of the classification
SLOPE      = 1.4       # subthreshold slope factor n of the 5 V devices
OFF        = -10.0     # overdrive in n·Ut below which a device is off
WEAK       = -2.0      # n·Ut, inversion coefficient about 0.1
STRONG     = 6.0       # n·Ut, inversion coefficient about 10
SATURATION = 4.0       # Ut, least Vds of a saturated device

PARAMETERS = ("vgs", "vds", "vth", "vdsat")
RESISTORS = ("high", "low")


class RegionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str            # instance path below the top cell, xptat.xmg211_0_1
    cell: str
    member: str
    set_name: str
    region: str          # region of the set, before stacks and trim switches
    unit: int
    element: int
    stack: int
    nodes: tuple         # drain, gate, source, bulk in the cell
    scope: str           # instance path of the cell, '' for the top
    model: str

    @property
    def group(self):
        """Member path, the name of a row of the report."""
        return f"{self.scope}.{self.member}" if self.scope else self.member


@dataclass(frozen=True)
class Reading:
    vgs: float
    vds: float
    vth: float
    vdsat: float


@dataclass(frozen=True)
class State:
    overdrive: float     # Vgs - Vth with source and drain in conduction order
    vds: float
    limit: float         # Vds that divides linear from saturation
    inversion: str
    on: bool
    off: bool
    saturated: bool
    linear: bool
    n_ut: float

    def margin(self, intent):
        """Volts left before the device leaves `intent`, negative outside,
        and the limit that is nearest."""
        to_off = (self.overdrive - OFF * self.n_ut, "off")
        to_on = (-to_off[0], "on")
        to_linear = (self.vds - self.limit, "linear")
        to_saturation = (-to_linear[0], "saturation")
        if intent == "saturation":
            return min(to_off, to_linear)
        if intent == "linear":
            return min(to_off, to_saturation)
        if intent == "off":
            return to_on
        if intent == "on":
            return to_off
        if intent == "switch":
            return max(to_on, min(to_off, to_saturation))
        raise RegionError(f"unknown intent '{intent}'")

    @property
    def label(self):
        if self.off:
            return "off"
        return f"{self.inversion}, {'saturation' if self.saturated else 'linear'}"


@dataclass(frozen=True)
class Verdict:
    device: Device
    reading: Reading
    intent: str
    state: State
    margin: float
    nearest: str

    @property
    def passed(self):
        return self.margin > 0


# ---------------------------------------------------------------------------
# Classification
# ---------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN_Q * (temp_c + KELVIN)


def classify(reading, temp_c):
    """Inversion level and region of one device.

    The simulator reports PMOS values with the NMOS sign, so one rule
    serves both. A device with negative Vds conducts from its source
    terminal, so Vgs is taken from the drain terminal then.
    """
    values = (reading.vgs, reading.vds, reading.vth, reading.vdsat)
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
               and math.isfinite(value) for value in values):
        raise RegionError(f"not a finite operating point: {reading}")
    ut = thermal_voltage(temp_c)
    n_ut = SLOPE * ut
    vgs, vds = reading.vgs, reading.vds
    if vds < 0:
        vgs, vds = vgs - vds, -vds
    overdrive = vgs - reading.vth
    limit = max(abs(reading.vdsat), SATURATION * ut)

    if overdrive < WEAK * n_ut:
        inversion = "weak"
    elif overdrive < STRONG * n_ut:
        inversion = "moderate"
    else:
        inversion = "strong"
    # A device exactly on a limit is in neither region.
    return State(overdrive=overdrive, vds=vds, limit=limit, inversion=inversion,
                 on=overdrive > OFF * n_ut, off=overdrive < OFF * n_ut,
                 saturated=vds > limit, linear=vds < limit, n_ut=n_ut)


def _drain_end(devices, readings):
    """Element of each stacked unit that sits at its conducting drain."""
    first = {}
    for device in devices:
        if device.stack > 1 and device.element == 0:
            reverse = readings[device.name].vds < 0
            first[(device.scope, device.member, device.unit)] = (
                device.stack - 1 if reverse else 0)
    return first


def judge(devices, readings, temp_c):
    """Verdict of every device from its reading.

    Only the drain element of a stack saturates. The others carry the same
    current at a small Vds, so they are held to conduct and no more.
    A trim device must saturate when a switch that is on ties its gate to
    a net other than its own source, and must be off otherwise.
    """
    missing = [device.name for device in devices if device.name not in readings]
    if missing:
        raise RegionError(f"no operating point for {', '.join(missing[:5])}"
                          + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    states = {device.name: classify(readings[device.name], temp_c) for device in devices}
    drain_end = _drain_end(devices, readings)

    verdicts = []
    for device in devices:
        state = states[device.name]
        intent = device.region
        intent = {"conducting": "on", "cutoff": "off"}.get(intent, intent)
        if intent == "trim":
            intent = "saturation" if _gate_switched_on(device, devices, states) else "off"
        stacked = (device.scope, device.member, device.unit)
        if intent == "saturation" and device.stack > 1 and device.element != drain_end[stacked]:
            intent = "on"
        margin, nearest = state.margin(intent)
        verdicts.append(Verdict(device=device, reading=readings[device.name],
                                intent=intent, state=state, margin=margin,
                                nearest=nearest))
    return verdicts


def _gate_switched_on(device, devices, states):
    gate, source = device.nodes[1], device.nodes[2]
    switches = [other for other in devices
                if other.scope == device.scope and other.region == "switch"
                and gate in (other.nodes[0], other.nodes[2])]
    if not switches:
        raise RegionError(f"trim device {device.name} has no switch on its gate net "
                          f"{gate}")
    for switch in switches:
        far = switch.nodes[2] if switch.nodes[0] == gate else switch.nodes[0]
        if states[switch.name].on and far != source:
            return True
    return False


# ---------------------------------------------------------------------------
# Devices of the netlist
# ---------------------------------------------------------------------------

class _Recorder(Writer):
    """Writer that remembers the set and member of every line it writes."""

    def __init__(self, kit, circuit):
        super().__init__(kit, circuit)
        self.placed = {}

    def _instances(self, name, device_set, units, d, g, s, b):
        text = super()._instances(name, device_set, units, d, g, s, b)
        for line in text.splitlines():
            self.placed[line.split()[0]] = (name, device_set, line)
        return text


def placements(kit, circuit, template_dir=TEMPLATE_DIR):
    """Instance name to (member, set, line) of the MOS lines of one cell."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    recorder = _Recorder(kit, circuit)
    environment.get_template(f"{circuit.cell}.spice.j2").render(
        cell=circuit.cell, pins=circuit.pins, trim_bits=circuit.trim_bits,
        params=circuit.params, mos=recorder.mos, unit=recorder.unit,
        res=recorder.res)
    return recorder.placed


def subcircuits(text):
    """Subcircuit name to its body lines, from a flat netlist."""
    cells, body = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if body is not None or len(fields) < 2:
                raise RegionError(f"unparsed subcircuit line '{line}'")
            body = cells.setdefault(fields[1], [])
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body.append(fields)
    return cells


def devices(netlist_text, kit, circuits, top="vthref", template_dir=TEMPLATE_DIR):
    """Every MOS element under `top`, each mapped to its set and intent.

    `circuits` maps a cell name to its circuit. A MOS line that no set of
    its cell's block file accounts for fails.
    """
    models = {kit.device(kind)["model"]: kind for kind in ("nmos", "pmos")}
    cells = subcircuits(netlist_text)
    if top not in cells:
        raise RegionError(f"the netlist has no subcircuit {top}")
    placed = {}
    found = []

    def walk(cell, scope, trail):
        if cell not in circuits:
            raise RegionError(f"no block file for cell {cell}")
        if cell not in placed:
            placed[cell] = placements(kit, circuits[cell], template_dir)
        for fields in cells[cell]:
            instance = fields[0].lower()
            positional = [field for field in fields[1:] if "=" not in field]
            target = positional[-1] if positional else ""
            path = f"{scope}.{instance}" if scope else instance
            if instance.startswith("m"):
                raise RegionError(f"device {path} of cell {cell} is a bare MOS "
                                  "line, not a kit device")
            if not instance.startswith("x"):
                continue
            if target in cells:
                if target in trail:
                    raise RegionError(f"cell {target} contains itself")
                walk(target, path, trail + (target,))
            elif target in models:
                found.append(_device(cell, scope, path, fields, placed[cell], models))

    walk(top, "", (top,))
    return found


def _device(cell, scope, path, fields, placed, models):
    instance = fields[0]
    if instance not in placed:
        raise RegionError(f"device {path} of cell {cell} belongs to no set "
                          "of its block file")
    member, device_set, line = placed[instance]
    if line.split() != fields:
        raise RegionError(f"device {path} of cell {cell} differs from the line "
                          f"that its set writes: '{' '.join(fields)}'")
    if models[fields[5]] != device_set.device:
        raise RegionError(f"device {path} is {models[fields[5]]}, its set "
                          f"{device_set.name} is {device_set.device}")
    position = instance[len(member) + 2:].split("_")
    unit = int(position[0])
    element = int(position[1]) if device_set.stack > 1 else 0
    return Device(name=path, cell=cell, member=member, set_name=device_set.name,
                  region=device_set.region(member), unit=unit, element=element,
                  stack=device_set.stack, nodes=tuple(fields[1:5]), scope=scope,
                  model=fields[5])


def internal_names(model_header, models):
    """Element name inside each kit subcircuit, msky130_fd_pr__... on sky130A."""
    wanted = {model.lower() for model in models}
    found = {}
    queue = [Path(name) for name in re.findall(r'^\.include\s+"([^"]+)"',
                                               model_header, re.M | re.I)]
    seen = set()
    while queue and wanted - found.keys():
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise RegionError(f"model file {path} cannot be read: {error}") from None
        for name in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
            queue.append((path.parent / name).resolve())
        for model in wanted - found.keys():
            body = re.search(rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends",
                             text, re.M | re.S | re.I)
            element = body and re.search(r"^\s*(m\S+)", body.group(1), re.M | re.I)
            if element:
                found[model] = element.group(1).lower()
    missing = sorted(wanted - found.keys())
    if missing:
        raise RegionError(f"the model files hold no subcircuit {', '.join(missing)} "
                          "with a MOS element")
    return found


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def probe(device, internal, parameter):
    return f"@m.xdut.{device.name}.{internal[device.model]}[{parameter}]"


def instance_line(top, code, ibias):
    """Instance of the top cell and the sources on its pins."""
    nodes, sources = [], []
    trims = [pin for pin in top.pins if re.fullmatch(r"trim\d+", pin)]
    if len(trims) != top.trim_bits:
        raise RegionError(f"{top.cell} has {len(trims)} trim pins for "
                          f"{top.trim_bits} trim bits")
    if not 0 <= code < 2 ** top.trim_bits:
        raise RegionError(f"code {code} does not fit {top.trim_bits} trim bits")
    for pin in top.pins:
        if pin == "vss":
            nodes.append("0")
            continue
        nodes.append(pin)
        if pin in ("vdd", "vref"):
            continue
        if pin in trims:
            high = (code >> int(pin[4:])) & 1
            sources.append(f"v{pin} {pin} {'vdd' if high else '0'} 0")
        elif re.fullmatch(r"ibias\d+", pin):
            sources.append(f"v{pin} {pin} 0 {ibias:g}")
        else:
            raise RegionError(f"pin {pin} of {top.cell} has no bench connection")
    if "vdd" not in top.pins or "vss" not in top.pins:
        raise RegionError(f"{top.cell} needs pins vdd and vss")
    return "\n".join([f"xdut {' '.join(nodes)} {top.cell}", "vdd vdd 0 {vdd}", *sources])


def deck(model_header, cells, instance, probes, temp_c, vdd):
    saves = [f"save {' '.join(group)}" for group in _chunks(probes, 8)]
    return "\n".join([
        "* regions  operating point of vthref for the region report",
        model_header.rstrip(),
        f".option {OPTIONS}",
        f".temp {temp_c:g}",
        f".param vdd={vdd:g}",
        cells.rstrip(),
        instance,
        ".control",
        "save all",
        *saves,
        "op",
        *[f"print {name}" for name in probes],
        ".endc",
        ".end", ""])


def _chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def read_log(log, devices, internal):
    """Reading of every device from the printed lines of one run."""
    printed = {}
    for line in log.splitlines():
        name, sep, value = line.partition(" = ")
        name = name.strip().lower()
        if not sep or not name.startswith("@m."):
            continue
        if printed.get(name, value.strip()) != value.strip():
            raise RegionError(f"{name} is printed twice with different values")
        printed[name] = value.strip()
    readings = {}
    for device in devices:
        values = []
        for parameter in PARAMETERS:
            name = probe(device, internal, parameter).lower()
            if name not in printed:
                raise RegionError(f"{device.name}: {parameter} was not printed")
            try:
                value = float(printed[name])
            except ValueError:
                raise RegionError(f"{device.name}: {parameter} reads "
                                  f"'{printed[name]}'") from None
            if not math.isfinite(value):
                raise RegionError(f"{device.name}: {parameter} reads {value}")
            values.append(value)
        readings[device.name] = Reading(*values)
    return readings


def load_cells(kit_name="sky130A", top="vthref", block_dir=BLOCKS):
    """Circuit of the top cell and of every block below it."""
    folder = Path(block_dir) / kit_name
    circuits = {}
    pending = [top]
    while pending:
        cell = pending.pop()
        if cell in circuits:
            continue
        circuits[cell] = load_circuit(folder / f"{cell}.yaml")
        pending.extend(circuits[cell].blocks)
    return circuits


def simulate(process, resistor, temp_c, vdd, ibias, folder, kit_name="sky130A",
             top="vthref"):
    """Devices, their readings and the trim code at one resistor corner."""
    kit = load_kit(kit_name)
    circuits = load_cells(kit_name, top)
    code = circuits[top].params.get("nominal_code")
    if not isinstance(code, int) or isinstance(code, bool):
        raise RegionError(f"{top}.yaml has no whole nominal_code in params")
    folder = Path(folder)
    cells = netlist(top, kit_name, folder=folder)
    found = devices(cells, kit, circuits, top)
    if not found:
        raise RegionError(f"{top} has no MOS devices")
    model_header = header(process, resistor)
    internal = internal_names(model_header, {device.model for device in found})
    probes = [probe(device, internal, parameter)
              for device in found for parameter in PARAMETERS]
    text = deck(model_header, cells, instance_line(circuits[top], code, ibias),
                probes, temp_c, vdd)
    log = run(text, folder)
    return found, read_log(log, found, internal), code


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

@dataclass
class Corner:
    process: str
    resistor: str
    temp_c: float
    vdd: float
    code: int
    ibias: float
    verdicts: list

    @property
    def name(self):
        return (f"{self.process}, {self.resistor} resistor, {self.temp_c:g} °C, "
                f"{self.vdd:g} V, code {self.code}")

    @property
    def failures(self):
        return [verdict for verdict in self.verdicts if not verdict.passed]


def worst_by_member(verdicts):
    """Verdict of least margin in each member, in netlist order."""
    worst = {}
    for verdict in verdicts:
        key = verdict.device.group
        if key not in worst or verdict.margin < worst[key].margin:
            worst[key] = verdict
    return list(worst.values())


def least(verdicts):
    if not verdicts:
        raise RegionError("no verdicts to judge")
    return min(verdicts, key=lambda verdict: verdict.margin)


def _intent_label(verdict):
    if verdict.device.region == "trim":
        return f"trim, {'off' if verdict.intent == 'off' else 'on'}"
    if verdict.intent == "on" and verdict.device.region == "saturation":
        return "on (inner stack element)"
    return verdict.intent


def _millivolts(value):
    return str(round(value * 1e3))


def _row(verdict):
    reading = verdict.reading
    return [verdict.device.name, _intent_label(verdict), verdict.state.label,
            *(_millivolts(value) for value in (reading.vgs, reading.vth,
                                                reading.vds, reading.vdsat)),
            _millivolts(verdict.margin), verdict.nearest,
            "pass" if verdict.passed else "FAIL"]


HEADINGS = ["Device", "Intended", "Found", "Vgs (mV)", "Vth (mV)", "Vds (mV)",
            "Vdsat (mV)", "Margin (mV)", "Nearest limit", "Result"]


def text_report(corners, every=False):
    lines = []
    for corner in corners:
        worst = least(corner.verdicts)
        lines.append(f"{corner.name}: {len(corner.verdicts)} devices, "
                     f"{len(corner.failures)} outside their intended region, "
                     f"least margin {_millivolts(worst.margin)} mV ({worst.device.name})")
        shown = corner.verdicts if every else worst_by_member(corner.verdicts)
        rows = [HEADINGS] + [_row(verdict) for verdict in shown]
        widths = [max(len(row[column]) for row in rows) for column in range(len(HEADINGS))]
        for row in rows:
            cells = (cell.ljust(width) for cell, width in zip(row, widths))
            lines.append("  ".join(cells).rstrip())
        lines.append("")
    return "\n".join(lines)


def rst_report(corners, command):
    first = corners[0]
    lines = [
        f".. Generated by angtrim.regions with '{command}'. Do not edit.",
        "",
        "=================================",
        "vthref region report, sky130A",
        "=================================",
        "",
        "1. Operating point",
        "==================",
        "",
        f"Every transistor of the vthref schematic is simulated at {first.process}, "
        f"{first.temp_c:g} °C and {first.vdd:g} V with the nominal trim code "
        f"{first.code} and the bias outputs held at {first.ibias:g} V, at each "
        "resistor corner in the table below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Devices",
        "     - Outside their region",
        "     - Least margin",
    ]
    for corner in corners:
        worst = least(corner.verdicts)
        lines += [f"   * - {corner.resistor} resistor",
                  f"     - {len(corner.verdicts)}",
                  f"     - {len(corner.failures)}",
                  f"     - {_millivolts(worst.margin)} mV ({worst.device.name})"]
    lines += [
        "",
        "2. Rules",
        "========",
        "",
        "The overdrive is Vgs - Vth as the model reports them, with source and "
        "drain taken in the order in which the device conducts. Ut is kT/q at the "
        f"simulated temperature and n is {SLOPE:g}. The limits are given in the "
        "table below. A device exactly on a limit is in neither region.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Region",
        "     - Condition",
        "   * - off",
        f"     - overdrive below {OFF:g} n·Ut",
        "   * - weak inversion",
        f"     - overdrive from {OFF:g} n·Ut to {WEAK:g} n·Ut",
        "   * - moderate inversion",
        f"     - overdrive from {WEAK:g} n·Ut to {STRONG:g} n·Ut",
        "   * - strong inversion",
        f"     - overdrive above {STRONG:g} n·Ut",
        "   * - saturation",
        f"     - Vds above the larger of Vdsat and {SATURATION:g} Ut",
        "   * - linear",
        f"     - Vds below the larger of Vdsat and {SATURATION:g} Ut",
        "",
        "The intended region comes from the region key of each device set. A "
        "switch must be off or on in the linear region. A trim unit must be "
        "saturated when a switch that is on ties its gate to a net other than its "
        "source, and off otherwise. In a stack only the element at the drain is "
        "held to saturation, and the others must conduct. The margin is the "
        "distance to the nearest limit of the intended region, negative outside it, "
        "and the table names that limit.",
    ]
    for number, corner in enumerate(corners, start=3):
        title = f"{number}. {corner.resistor.capitalize()} resistor"
        lines += ["", title, "=" * len(title), ""]
        failures = corner.failures
        if failures:
            lines.append("The devices below are outside their intended region.")
            lines += ["", *_table([_row(verdict) for verdict in failures]), ""]
        else:
            lines += ["Every device is in its intended region.", ""]
        lines.append("The table below gives the element of least margin of each member.")
        lines += ["", *_table([_row(verdict)
                               for verdict in worst_by_member(corner.verdicts)])]
    return "\n".join(lines) + "\n"


def _table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADINGS] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def report(process, resistors, temp_c, vdd, ibias, work=WORK):
    """Verdicts of every resistor corner, the simulations two at a time."""
    def one(resistor):
        found, readings, code = simulate(process, resistor, temp_c, vdd, ibias,
                                         Path(work) / f"{process}_{resistor}")
        return Corner(process, resistor, temp_c, vdd, code, ibias,
                      judge(found, readings, temp_c))

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, resistors))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="angtrim.regions")
    parser.add_argument("--process", default="ss", choices=PROCESSES)
    parser.add_argument("--temp", type=float, default=-40.0)
    parser.add_argument("--vdd", type=float, default=2.7)
    parser.add_argument("--resistor", default="both", choices=RESISTORS + ("both",))
    parser.add_argument("--ibias", type=float, default=0.6,
                        help="voltage on the bias outputs (V)")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--all", action="store_true",
                        help="list every device, not the worst of each member")
    args = parser.parse_args(argv)
    resistors = RESISTORS if args.resistor == "both" else (args.resistor,)
    try:
        corners = report(args.process, resistors, args.temp, args.vdd, args.ibias,
                         args.work)
    except (RegionError, SpiceError, BlockError, KitError, OSError,
            jinja2.TemplateError) as error:
        print(f"angtrim.regions: error: {error}", file=sys.stderr)
        return 1

    print(text_report(corners, args.all))
    if args.out:
        command = "python3 -m angtrim.regions " + " ".join(argv if argv is not None
                                                           else sys.argv[1:])
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(rst_report(corners, command.strip()))
    failed = [(corner, verdict) for corner in corners for verdict in corner.failures]
    for corner, verdict in failed:
        print(f"angtrim.regions: {verdict.device.name} is {verdict.state.label}, "
              f"meant {_intent_label(verdict)}, margin {_millivolts(verdict.margin)} mV "
              f"to {verdict.nearest} ({corner.resistor} resistor)", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
