# ---------------------------------------------------------------------------
# mismatch.py  mismatch budget of vref from gate offsets
# ---------------------------------------------------------------------------

import argparse
import importlib.util
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2

from .blockspec import BlockError
from .kit import KitError, load_kit
from .regions import RegionError, devices, instance_line, load_cells, subcircuits
from .spice import OPTIONS, SpiceError, header, netlist, run

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "mismatch"
MC_STATS = ROOT / "benches" / "mc_stats.py"

# Operating point, that of the vref bench at tt
KIT     = "sky130A"
TOP     = "vthref"
PROCESS = "tt"
TEMP    = 27.0
VDD     = 3.3
OUTPUT  = "vref"

# Limits
DELTA    = 1e-3      # V, gate-lead step of the central difference
DRIFT    = 0.1       # V, largest move of the output under one step
STATE    = 1e-3      # V, largest difference between the nominal runs
AREA     = 100.0     # µm², least total gate area of a matched member
MATTERS  = 0.01      # share of the variance at which a small member matters
AGREE    = 0.25      # largest relative difference to the Monte Carlo sigma
WORKERS  = 2

MC_FIGURE  = "vref_v"
MC_SAMPLES = 300

LABEL = "mismatch"
LEAD  = {"mos": 2, "res": 1}         # field of the gate, and of a resistor's first pin
PARAMETERS = {"mos": {"delvto"}, "res": {"rbody", "rhead"}}


class MismatchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Elements of the netlist
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Element:
    path: str            # instance path below the top cell, xptat.xmd206_0
    block: str           # cell that places it
    set_name: str        # set of the block file, 'resistors' for a resistor
    member: str
    model: str
    kind: str            # mos or res
    w: float             # µm
    l: float             # µm
    nets: tuple = ()     # nets of its pins in the cell
    matched: bool = False
    mult: float = 1.0

    @property
    def scope(self):
        return self.path.rpartition(".")[0]

    @property
    def instance(self):
        return self.path.rpartition(".")[2]

    @property
    def lead(self):
        """Net between the offset source and the device."""
        return f"{self.instance}_lead"

    @property
    def source(self):
        """ngspice name of the offset source of the flat circuit."""
        return ".".join(["v", "xdut", *filter(None, [self.scope]), f"v{self.instance}"])

    @property
    def area(self):
        return self.w * self.l

    @property
    def key(self):
        return (self.block, self.set_name, self.member)

    @property
    def twin(self):
        """Elements alike in model, size and every net of the same cell."""
        if not self.nets:
            return (self.path,)
        return (self.scope, self.block, self.model, self.w, self.l, self.mult, self.nets)


def node(*parts):
    """Name of a node of the flat circuit, as print all gives it."""
    return ".".join(["xdut", *filter(None, parts)])


def elements(text, kit, circuits, top=TOP):
    """Every MOS and resistor under `top`, each with its block, set and member.

    The MOS devices come from angtrim.regions, which ties every line to the
    set that wrote it. A kit device that the budget cannot price fails.
    """
    mos_models = {kit.device(kind)["model"] for kind in ("nmos", "pmos")}
    res_model = kit.device("res")["model"]
    found = []
    for device in devices(text, kit, circuits, top):
        device_set = circuits[device.cell].sets[device.set_name]
        found.append(Element(path=device.name, block=device.cell,
                             set_name=device.set_name, member=device.member,
                             model=device.model, kind="mos",
                             w=device_set.width_um, l=device_set.length_um,
                             nets=device.nodes))

    cells = subcircuits(text)

    def walk(cell, scope):
        for fields in cells[cell]:
            instance = fields[0].lower()
            positional = [item for item in fields[1:] if "=" not in item]
            target = positional[-1] if positional else ""
            path = f"{scope}.{instance}" if scope else instance
            if not instance.startswith("x") or target in mos_models:
                continue
            if target in cells:
                walk(target, path)
            elif target == res_model:
                found.append(_resistor(cell, path, fields, positional[:-1],
                                       circuits[cell], res_model))
            else:
                raise MismatchError(f"{path} of cell {cell} is a {target}, whose "
                                    "mismatch the budget does not price")

    walk(top, "")

    # A set is matched when it places two members or more
    placed = {}
    for element in found:
        placed.setdefault((element.block, element.set_name), set()).add(element.member)
    return [_matched(element, circuits, placed) for element in found]


def _resistor(cell, path, fields, nets, circuit, model):
    name = fields[0][1:]
    if fields[0][0] != "x" or name not in circuit.resistors:
        raise MismatchError(f"resistor {path} of cell {cell} is not a resistor "
                            "of its block file")
    sizes = dict(item.split("=", 1) for item in fields[1:] if "=" in item)
    width, length = (value / 1000 for value in circuit.resistors[name])
    try:
        written = (float(sizes["w"]), float(sizes["l"]))
    except (KeyError, ValueError):
        raise MismatchError(f"resistor {path}: unparsed sizes in "
                            f"'{' '.join(fields)}'") from None
    if not all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(written, (width, length))):
        raise MismatchError(f"resistor {path} is {written[0]:g} x {written[1]:g} µm, "
                            f"its block file says {width:g} x {length:g} µm")
    return Element(path=path, block=cell, set_name="resistors", member=name,
                   model=model, kind="res", w=width, l=length, nets=tuple(nets))


def _matched(element, circuits, placed):
    if element.kind != "mos":
        return element
    ratios = circuits[element.block].sets[element.set_name].ratios
    matched = bool(ratios) and len(placed[(element.block, element.set_name)]) > 1
    return replace(element, matched=matched)


def twins(found):
    """Path of the element whose step stands for each element.

    Units in parallel share every net and their size, so they are
    interchangeable and a step of either moves the output alike.
    """
    first = {}
    for element in found:
        first.setdefault(element.twin, element.path)
    return {element.path: first[element.twin] for element in found}


def insert_sources(text, found):
    """The netlist with a 0 V source in the lead of every element.

    The source of a MOS sits between its gate net and its gate pin, that of
    a resistor between the net of its first pin and the pin. Its positive
    end is the pin, so a step of +δ raises the pin above the net.
    """
    wanted = {}
    for element in found:
        wanted.setdefault(element.block, {})[element.instance] = element
    cells = subcircuits(text)
    for cell, chosen in wanted.items():
        if cell not in cells:
            raise MismatchError(f"the netlist has no subcircuit {cell}")
        taken = {item.lower() for fields in cells[cell] for item in fields}
        for element in chosen.values():
            for name in (element.lead, f"v{element.instance}"):
                if name in taken:
                    raise MismatchError(f"cell {cell} already has a net or "
                                        f"instance {name}")

    lines, cell, done = [], None, set()
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            cell = fields[1]
        elif keyword == ".ends":
            cell = None
        element = wanted.get(cell, {}).get(keyword)
        if element is not None:
            index = LEAD[element.kind]
            lines.append(f"v{element.instance} {element.lead} {fields[index]} 0")
            fields[index] = element.lead
            line = " ".join(fields)
            done.add((cell, keyword))
        lines.append(line)
    missing = [f"{cell}/{name}" for cell, chosen in wanted.items() for name in chosen
               if (cell, name) not in done]
    if missing:
        raise MismatchError(f"no line for {', '.join(missing[:5])}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Mismatch terms of the kit
# ---------------------------------------------------------------------------

TERM = re.compile(r"(sw_mm_\w+)\s*\*\s*mismatch_factor\s*\*\s*mc_mm_switch\s*\*\s*"
                  r"agauss\(\s*0\s*,\s*1(?:\.0*)?\s*,\s*1\s*\)\s*/\s*sqrt\(([\w\s*]+)\)",
                  re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*\{([^{}]*)\}")
SWITCH = re.compile(r"mc_mm_switch", re.I)
SIZES = ("w", "l", "mult")


@dataclass(frozen=True)
class Term:
    parameter: str       # delvto, rbody or rhead
    coefficient: str     # sw_mm_... of the global file
    value: float
    factors: tuple       # sizes under the root, such as ('l', 'w', 'mult')

    def sigma(self, element, factor):
        sizes = {"w": element.w, "l": element.l, "mult": element.mult}
        return self.value * factor / math.sqrt(math.prod(sizes[name] for name in self.factors))


@dataclass(frozen=True)
class Shape:
    """Body and heads of the kit resistor, for the voltage across each."""
    port: str            # first pin
    near: str            # body node next to the first pin
    body: tuple          # the two body nodes
    heads: int


def model_files(model_header):
    """Every file that the model lines include, nested includes too."""
    queue = [Path(name) for name in re.findall(r'^\.include\s+"?([^"\s]+)"?',
                                               model_header, re.M | re.I)]
    files, seen = [], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise MismatchError(f"model file {path} cannot be read: "
                                f"{error.strerror}") from None
        files.append((path, text))
        for name in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
            queue.append((path.parent / name).resolve())
    if not files:
        raise MismatchError("the model lines include no file")
    return files


def _logical(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuit(files, model):
    """Ports and logical body lines of a kit subcircuit."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends", re.M | re.S | re.I)
    for path, text in files:
        found = pattern.search(text)
        if found:
            lines = _logical(f".subckt {model} " + found.group(1))
            ports = [item for item in lines[0].split()[2:] if "=" not in item]
            return ports, lines[1:]
    raise MismatchError(f"no model file holds the subcircuit {model}")


def coefficient(files, name):
    """Value of one matching constant of the model set."""
    pattern = re.compile(rf"^\s*(?:\+|\.param)?\s*{re.escape(name)}\s*=\s*([^\s;]+)",
                         re.M | re.I)
    values = set()
    for path, text in files:
        for value in pattern.findall(text):
            try:
                values.add(float(value))
            except ValueError:
                raise MismatchError(f"{path}: {name} reads '{value}'") from None
    if not values:
        raise MismatchError(f"no model file defines {name} "
                            f"({', '.join(path.name for path, _ in files)})")
    if len(values) > 1:
        raise MismatchError(f"{name} is defined with {len(values)} values")
    value = values.pop()
    if not math.isfinite(value) or value < 0:
        raise MismatchError(f"{name} is {value}")
    return value


def mismatch_terms(files, model, kind):
    """Mismatch terms of a kit device, each with its matching constant.

    A MOS must vary its delvto alone and a resistor its body and head. Any
    other use of MC_MM_SWITCH fails, because the budget would leave it out.
    """
    _, body = subcircuit(files, model)
    text = "\n".join(body)
    found, counted = [], 0
    for parameter, expression in ASSIGNMENT.findall(text):
        switches = len(SWITCH.findall(expression))
        if not switches:
            continue
        terms = TERM.findall(expression)
        if len(terms) != switches:
            raise MismatchError(f"{model}: unparsed mismatch term in {parameter} = "
                                f"{{{expression.strip()}}}")
        for name, root in terms:
            factors = tuple(item.strip().lower() for item in root.split("*"))
            if not set(factors) <= set(SIZES):
                raise MismatchError(f"{model}: {name} is divided by sqrt({root.strip()})")
            found.append((parameter.lower(), name, factors))
        counted += switches
    if counted != len(SWITCH.findall(text)):
        raise MismatchError(f"{model}: MC_MM_SWITCH appears outside a parameter "
                            "expression")
    varied = sorted(parameter for parameter, _, _ in found)
    if varied != sorted(PARAMETERS[kind]):
        raise MismatchError(f"{model} varies {', '.join(varied) or 'nothing'}, "
                            f"the budget covers {', '.join(sorted(PARAMETERS[kind]))}")
    return {parameter: Term(parameter=parameter, coefficient=name,
                            value=coefficient(files, name), factors=factors)
            for parameter, name, factors in found}


def resistor_shape(files, model):
    """Port, body nodes and head count of the kit resistor."""
    ports, body = subcircuit(files, model)
    resistors = [line.split() for line in body if line[:1].lower() == "r"]
    bodies, heads = [], []
    for fields in resistors:
        value = " ".join(fields[3:])
        if re.search(r"\{\s*rbody\b", value):
            bodies.append(fields)
        elif re.search(r"\br\s*=\s*\{\s*rhead\s*\}", value):
            heads.append(fields)
    if len(bodies) != 1 or not heads or not ports:
        raise MismatchError(f"{model}: no body element beside its heads")
    near = [fields[2] if fields[1] == ports[0] else fields[1] for fields in heads
            if ports[0] in fields[1:3]]
    if len(near) != 1 or near[0] not in bodies[0][1:3]:
        raise MismatchError(f"{model}: no head between {ports[0]} and the body")
    return Shape(port=ports[0], near=near[0], body=tuple(bodies[0][1:3]), heads=len(heads))


def mismatch_factor(model_header):
    found = re.findall(r"^\.param\s+mismatch_factor\s*=\s*(\S+)\s*$", model_header,
                       re.M | re.I)
    if len(found) != 1:
        raise MismatchError("the model lines set mismatch_factor "
                            f"{len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MismatchError(f"mismatch_factor reads '{found[0]}'") from None


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------

def nominal_deck(model_header, cells, bench, temp_c=TEMP, vdd=VDD):
    return "\n".join([
        "* mismatch  operating point for the nodesets",
        model_header.rstrip(),
        f".option {OPTIONS}",
        f".temp {temp_c:g}",
        f".param vdd={vdd:g}",
        cells.rstrip(),
        bench,
        ".control",
        "set numdgt=12",
        "op",
        "print all",
        ".endc",
        ".end", ""])


def offset_deck(model_header, cells, bench, nodes, found, output=OUTPUT,
                temp_c=TEMP, vdd=VDD, delta=DELTA):
    """One run that steps the source of every element to +δ and -δ."""
    control = ["set numdgt=12", "op", f"echo {LABEL} nominal", f"print v({output})",
               "destroy all"]
    for element in found:
        for sign, value in (("plus", delta), ("minus", -delta)):
            control += [f"alter {element.source} dc={value:.9g}", "op",
                        f"echo {LABEL} {element.path} {sign}", f"print v({output})",
                        "destroy all"]
        control.append(f"alter {element.source} dc=0")
    # Without nodesets every op starts from zero and needs dynamic gmin
    # stepping in hsa mode, about 1.3 s. From the nodesets it converges in
    # six iterations.
    nodesets = [f".nodeset v({name})={value:.12g}" for name, value in nodes.items()
                if "#" not in name]
    return "\n".join([
        "* mismatch  output under a step in the lead of every element",
        model_header.rstrip(),
        f".option {OPTIONS}",
        f".temp {temp_c:g}",
        f".param vdd={vdd:g}",
        cells.rstrip(),
        bench,
        *nodesets,
        ".control",
        *control,
        ".endc",
        ".end", ""])


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MismatchError(f"{what} reads '{text}'") from None
    if not math.isfinite(value):
        raise MismatchError(f"{what} is {value}")
    return value


def read_nodes(log):
    """Every vector that print all gives after one op."""
    nodes = {}
    for line in log.splitlines():
        found = re.fullmatch(r"\s*(\S+) = (.*?)\s*", line)
        if not found or found.group(1).startswith("@"):
            continue
        name = found.group(1).lower()
        value = _number(found.group(2), name)
        if nodes.get(name, value) != value:
            raise MismatchError(f"{name} is printed twice with different values")
        nodes[name] = value
    if not nodes:
        raise MismatchError("the operating point printed no node")
    return nodes


def read_offsets(log, paths, output=OUTPUT):
    """Output of the nominal op and of both steps of every path."""
    label = re.compile(rf"^\s*{LABEL}\s+(?:(nominal)|(\S+)\s+(plus|minus))\s*$")
    value = re.compile(rf"^\s*v\({re.escape(output)}\)\s*=\s*(\S+)\s*$", re.I)
    values, current = {}, None
    for line in log.splitlines():
        found = label.match(line)
        if found:
            if current is not None:
                raise MismatchError(f"no v({output}) after '{' '.join(current)}'")
            current = ("nominal",) if found.group(1) else (found.group(2), found.group(3))
            if current in values:
                raise MismatchError(f"'{' '.join(current)}' is printed twice")
            continue
        found = value.match(line)
        if found:
            if current is None:
                raise MismatchError(f"v({output}) printed without a label: '{line.strip()}'")
            values[current] = _number(found.group(1), f"v({output}) of '{' '.join(current)}'")
            current = None
        elif line.strip().lower().startswith(f"v({output})"):
            raise MismatchError(f"unparsed line '{line.strip()}'")
    if current is not None:
        raise MismatchError(f"no v({output}) after '{' '.join(current)}'")
    if ("nominal",) not in values:
        raise MismatchError(f"the nominal v({output}) was not printed")
    wanted = {(path, sign) for path in paths for sign in ("plus", "minus")}
    missing = sorted(wanted - values.keys())
    if missing:
        raise MismatchError(f"no v({output}) for {' '.join(missing[0])}"
                            + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    extra = sorted(set(values) - wanted - {("nominal",)})
    if extra:
        raise MismatchError(f"v({output}) printed for unknown '{' '.join(extra[0])}'")
    return values[("nominal",)], {path: (values[(path, "plus")], values[(path, "minus")])
                                  for path in paths}


def sensitivities(nominal, steps, delta=DELTA):
    """Central difference of every path, checked to stay at the operating point."""
    result = {}
    for path, (plus, minus) in steps.items():
        moved = max(abs(plus - nominal), abs(minus - nominal))
        if moved > DRIFT:
            raise MismatchError(f"a step of {delta * 1e3:g} mV in {path} moves the output "
                                f"by {moved * 1e3:.1f} mV, so an op left the operating point")
        result[path] = (plus - minus) / (2 * delta)
    return result


def measure(model_header, cells, bench, found, folder, output=OUTPUT,
            temp_c=TEMP, vdd=VDD, delta=DELTA):
    """Node voltages and the sensitivity of `output` to every element's lead."""
    folder = Path(folder)
    nodes = read_nodes(run(nominal_deck(model_header, cells, bench, temp_c, vdd),
                           folder / "nominal"))
    if output not in nodes:
        raise MismatchError(f"the operating point printed no {output}")
    parts = [found[start::WORKERS] for start in range(WORKERS)]
    parts = [part for part in parts if part]

    def one(index):
        deck = offset_deck(model_header, cells, bench, nodes, parts[index], output,
                           temp_c, vdd, delta)
        log = run(deck, folder / f"offsets{index}")
        return read_offsets(log, [element.path for element in parts[index]], output)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, range(len(parts))))
    steps = {}
    for nominal, part in results:
        if abs(nominal - nodes[output]) > STATE:
            raise MismatchError(f"a run settled at {output} = {nominal:.6f} V against "
                                f"{nodes[output]:.6f} V of the nominal run")
        steps.update(part)
    return nodes, sensitivities(nodes[output], steps, delta)


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    element: Element
    sensitivity: float   # V/V, output over a step of the lead
    sigma: float         # V, σ of the lead voltage that matches the mismatch
    parts: tuple = ()    # resistor: (body voltage, body σ, head voltage, head σ)

    @property
    def contribution(self):
        return abs(self.sensitivity) * self.sigma


@dataclass
class Row:
    key: tuple
    entries: list

    @property
    def name(self):
        return "/".join(self.key)

    @property
    def variance(self):
        return sum(entry.contribution ** 2 for entry in self.entries)

    @property
    def contribution(self):
        return math.sqrt(self.variance)

    @property
    def sensitivity(self):
        return sum(entry.sensitivity for entry in self.entries)

    @property
    def area(self):
        return sum(entry.element.area for entry in self.entries)

    @property
    def unit_area(self):
        return self.entries[0].element.area

    @property
    def sigma(self):
        return self.entries[0].sigma

    @property
    def matched(self):
        return any(entry.element.matched for entry in self.entries)

    @property
    def small(self):
        return self.matched and self.area < AREA


def entries(found, sensitivity, terms, shapes, nodes, factor):
    """σ of every element as a lead voltage, with its sensitivity.

    A relative change ε of a resistor is a step of -ε·V in its lead to
    first order, where V is the voltage across the part that varies.
    """
    result = []
    for element in found:
        if element.path not in sensitivity:
            raise MismatchError(f"no sensitivity for {element.path}")
        model_terms = terms[element.model]
        if element.kind == "mos":
            result.append(Entry(element, sensitivity[element.path],
                                model_terms["delvto"].sigma(element, factor)))
            continue
        shape = shapes[element.model]
        names = [node(element.path, name) for name in shape.body]
        names += [node(element.scope, element.lead), node(element.path, shape.near)]
        missing = [name for name in names if name not in nodes]
        if missing:
            raise MismatchError(f"the operating point printed no {missing[0]}")
        body = abs(nodes[names[0]] - nodes[names[1]])
        heads = shape.heads * abs(nodes[names[2]] - nodes[names[3]])
        body_sigma = model_terms["rbody"].sigma(element, factor)
        head_sigma = model_terms["rhead"].sigma(element, factor)
        sigma = math.hypot(body * body_sigma, heads * head_sigma)
        result.append(Entry(element, sensitivity[element.path], sigma,
                            (body, body_sigma, heads, head_sigma)))
    return result


def grouped(items, depth):
    """Rows of the first `depth` fields of the key, largest contribution first."""
    rows = {}
    for entry in items:
        key = entry.element.key[:depth]
        rows.setdefault(key, Row(key, [])).entries.append(entry)
    return ranked(rows.values())


def ranked(rows):
    return sorted(rows, key=lambda row: (-row.variance, row.name))


def total(items):
    return math.sqrt(sum(entry.contribution ** 2 for entry in items))


@dataclass
class MonteCarlo:
    sigma: float
    mean: float = None
    samples: int = None
    source: str = "given on the command line"


@dataclass
class Budget:
    nominal: float
    code: int
    factor: float
    entries: list
    terms: dict
    stepped: int = 0
    monte_carlo: MonteCarlo = None
    seconds: float = 0.0
    members: list = field(init=False)
    sets: list = field(init=False)

    def __post_init__(self):
        self.members = grouped(self.entries, 3)
        self.sets = grouped(self.entries, 2)

    @property
    def sigma(self):
        return total(self.entries)

    def share(self, row):
        return row.variance / self.sigma ** 2 if self.sigma else 0.0

    def matters(self, row):
        return self.share(row) >= MATTERS

    @property
    def ratio(self):
        return self.sigma / self.monte_carlo.sigma if self.monte_carlo else None

    @property
    def agrees(self):
        return self.monte_carlo is None or abs(self.ratio - 1) <= AGREE


def budget(work=WORK, kit_name=KIT, top=TOP, monte_carlo=None):
    start = time.monotonic()
    work = Path(work)
    kit = load_kit(kit_name)
    circuits = load_cells(kit_name, top)
    code = circuits[top].params.get("nominal_code")
    if not isinstance(code, int) or isinstance(code, bool):
        raise MismatchError(f"{top}.yaml has no whole nominal_code in params")
    text = netlist(top, kit_name, folder=work / "netlist")
    (work / "netlist").mkdir(parents=True, exist_ok=True)
    (work / "netlist" / f"{top}.spice").write_text(text)
    found = elements(text, kit, circuits, top)
    if not found:
        raise MismatchError(f"{top} holds no MOS device or resistor")

    model_header = header(PROCESS)
    files = model_files(model_header)
    terms = {element.model: mismatch_terms(files, element.model, element.kind)
             for element in found}
    shapes = {element.model: resistor_shape(files, element.model)
              for element in found if element.kind == "res"}
    factor = mismatch_factor(model_header)

    # bias outputs held at the supply, as the vref bench holds them
    bench = instance_line(circuits[top], code, VDD)
    stand = twins(found)
    stepped = [element for element in found if stand[element.path] == element.path]
    nodes, measured = measure(model_header, insert_sources(text, found), bench,
                              stepped, work)
    sensitivity = {path: measured[first] for path, first in stand.items()}
    return Budget(nominal=nodes[OUTPUT], code=code, factor=factor,
                  entries=entries(found, sensitivity, terms, shapes, nodes, factor),
                  terms=terms, stepped=len(stepped), monte_carlo=monte_carlo,
                  seconds=time.monotonic() - start)


# ---------------------------------------------------------------------------
# Monte Carlo
# ---------------------------------------------------------------------------

def _mc_stats(script=MC_STATS):
    if not Path(script).is_file():
        raise MismatchError(f"{script} is missing")
    spec = importlib.util.spec_from_file_location("mc_stats", script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_monte_carlo(folder, samples=MC_SAMPLES, script=MC_STATS):
    stats = _mc_stats(script)
    try:
        values = stats.read_samples(folder, MC_FIGURE, samples)
        mean, sigma, _ = stats.spread(values)
    except stats.StatsError as error:
        raise MismatchError(f"Monte Carlo: {error}") from None
    return MonteCarlo(sigma=sigma, mean=mean, samples=len(values), source=str(folder))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def _mv(value):
    return f"{value * 1e3:.3f}"


def _percent(value, digits=1):
    return f"{value * 100:.{digits}f} %"


def _gain(value):
    text = f"{value:.4f}"
    return "0.0000" if text == "-0.0000" else text


def flag(budget, row):
    if not row.small:
        return ""
    return f"under {AREA:g} µm², " + ("matters" if budget.matters(row) else "negligible")


def text_report(budget, count=10):
    lines = [f"{OUTPUT} = {budget.nominal:.6f} V at {PROCESS}, {TEMP:g} °C, {VDD:g} V, "
             f"code {budget.code}",
             f"sigma({OUTPUT}) = {_mv(budget.sigma)} mV, 3 sigma/mean = "
             f"{_percent(3 * budget.sigma / budget.nominal, 3)}, {len(budget.entries)} elements "
             f"({budget.stepped} stepped)",
             "", f"{'Member':44s} {'mV':>8s} {'share':>7s} {'dV/dVg':>9s}  flag"]
    for row in budget.members[:count]:
        lines.append(f"{row.name:44s} {_mv(row.contribution):>8s} "
                     f"{_percent(budget.share(row)):>7s} {row.sensitivity:9.4f}  "
                     f"{flag(budget, row)}")
    mc = budget.monte_carlo
    if mc:
        lines += ["", f"Monte Carlo sigma = {_mv(mc.sigma)} mV ({mc.source}), "
                      f"budget/Monte Carlo = {budget.ratio:.3f}, "
                      f"{'within' if budget.agrees else 'NOT within'} {AGREE * 100:g} %"]
    lines.append(f"run time {budget.seconds:.0f} s")
    return "\n".join(lines) + "\n"


def _table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def _section(number, title):
    heading = f"{number}. {title}"
    return ["", heading, "=" * len(heading), ""]


def rst_report(budget, command):
    mos = [entry for entry in budget.entries if entry.element.kind == "mos"]
    resistors = [entry for entry in budget.entries if entry.element.kind == "res"]
    coefficients = sorted({(term.coefficient, term.value, "*".join(term.factors))
                           for model_terms in budget.terms.values()
                           for term in model_terms.values()})
    lines = [
        f".. Generated by angtrim.mismatch with '{command}'. Do not edit.",
        "",
        "=================================",
        "vthref mismatch budget, sky130A",
        "=================================",
        *_section(1, "Method"),
        "In the combined sky130A model set the mismatch of a MOS device is a "
        "shift of its threshold voltage (delvto) with σ = A/sqrt(W·L·mult), and "
        "that of the xhigh_po resistor is a relative change of its body, "
        "σ = A/sqrt(W·L·mult), and of its heads, σ = A/sqrt(W·mult). A threshold "
        "shift acts as an offset in the gate lead. Every MOS instance of the "
        "schematic therefore gets a 0 V source between its gate net and its gate "
        "pin, and every resistor one in series with its first pin. Each source is "
        f"stepped to +{DELTA * 1e3:g} mV and -{DELTA * 1e3:g} mV with alter, and "
        f"the central difference gives the sensitivity of {OUTPUT}. Units in "
        "parallel that share every net and their size are interchangeable, so one "
        f"of them is stepped for all ({budget.stepped} of {len(budget.entries)} "
        "elements are stepped). The "
        f"circuit runs at {PROCESS}, {TEMP:g} °C and {VDD:g} V with the nominal "
        f"code {budget.code}, and the bias outputs are held at the supply as in "
        "the vref bench. A resistor's relative change ε acts as a step of -ε·V, "
        "where V is the voltage across the body or across both heads.",
        "",
        "The contribution of an element is its sensitivity times its σ. Members, "
        "sets and the total are quadrature sums, because every element draws its "
        "own mismatch. The constants below are read from the model files at run "
        f"time, with mismatch_factor = {budget.factor:g}.",
        "",
        *_table([["Constant", "Value", "Divided by the root of"]]
                + [[name, f"{value:g}", factors] for name, value, factors in coefficients]),
    ]

    lines += _section(2, "Result")
    lines += [f"The table below gives the total over {len(mos)} MOS instances and "
              f"{len(resistors)} resistors.", ""]
    summary = [["Quantity", "Value"],
               [f"{OUTPUT}, nominal", f"{budget.nominal:.6f} V"],
               [f"σ({OUTPUT}), MOS devices", f"{_mv(total(mos))} mV"],
               [f"σ({OUTPUT}), resistors", f"{_mv(total(resistors))} mV"],
               [f"σ({OUTPUT}), total", f"{_mv(budget.sigma)} mV"],
               ["3σ/mean", _percent(3 * budget.sigma / budget.nominal, 3)]]
    lines += _table(summary)

    lines += _section(3, "Sets")
    lines += ["The sets of the block files are listed below, largest contribution "
              "first. Resistors stand under the set name resistors.", ""]
    lines += _table([["Block/set", "Elements", f"Contribution (mV)", "Share"]]
                    + [[row.name, str(len(row.entries)), _mv(row.contribution),
                        _percent(budget.share(row))] for row in budget.sets])

    lines += _section(4, "Members")
    lines += ["The table below lists every MOS member, largest contribution first. "
              "A device is one unit or one element of a stack, the summed "
              "sensitivity adds those of all its devices, and a positive value "
              f"means that {OUTPUT} rises with the gate pin. Trim units and trim "
              "logic stand under the set that places them.", ""]
    header_row = ["Block/set/member", "Devices", "W·L per device (µm²)",
                  "Total gate area (µm²)", "σ(Vth) per device (mV)",
                  "Summed sensitivity (V/V)", "Contribution (mV)", "Share", "Flag"]
    member_rows = [row for row in budget.members if row.entries[0].element.kind == "mos"]
    lines += _table([header_row] + [[
        row.name, str(len(row.entries)), f"{row.unit_area:g}", f"{row.area:g}",
        _mv(row.sigma), _gain(row.sensitivity), _mv(row.contribution),
        _percent(budget.share(row)), flag(budget, row)] for row in member_rows])

    lines += _section(5, "Resistors")
    if resistors:
        lines += ["The resistors are listed below with the voltage across the body "
                  "and across both heads at the operating point.", ""]
        lines += _table([["Block/set/member", "W × L (µm)", "Body (mV)", "σ body",
                          "Heads (mV)", "σ heads", "Sensitivity (V/V)",
                          "Contribution (mV)", "Share"]] + [[
            "/".join(entry.element.key), f"{entry.element.w:g} × {entry.element.l:g}",
            f"{entry.parts[0] * 1e3:.4g}", _percent(entry.parts[1], 3),
            f"{entry.parts[2] * 1e3:.3g}", _percent(entry.parts[3], 2),
            _gain(entry.sensitivity), _mv(entry.contribution),
            _percent(entry.contribution ** 2 / budget.sigma ** 2, 2)]
            for entry in sorted(resistors, key=lambda entry: -entry.contribution)])
    else:
        lines.append("The schematic holds no resistor.")

    lines += _section(6, "Small matched members")
    small = [row for row in member_rows if row.small]
    lines += [f"A member of a set with two members or more is matched, and its total "
              f"gate area must be at least {AREA:g} µm². A flagged member matters "
              f"when it holds {MATTERS * 100:g} % of the variance or more."]
    if small:
        heavy = [row for row in small if budget.matters(row)]
        lines += ["", f"{len(small)} matched members are smaller, and {len(heavy)} of "
                      "them matter. They are listed below.", ""]
        lines += _table([["Block/set/member", "Total gate area (µm²)", "Share", "Verdict"]]
                        + [[row.name, f"{row.area:g}", _percent(budget.share(row)),
                            "matters" if budget.matters(row) else "negligible"]
                           for row in small])
    else:
        lines += ["", "Every matched member meets it."]

    lines += _section(7, "Monte Carlo comparison")
    mc = budget.monte_carlo
    if mc is None:
        lines.append("No Monte Carlo result was given, so the budget is not compared.")
    else:
        lines += [f"The budget is compared with the Monte Carlo σ of {OUTPUT} "
                  f"({mc.source}) in the table below. They must agree within "
                  f"{AGREE * 100:g} %."]
        if mc.samples:
            lines[-1] += (f" The σ of {mc.samples} samples has a standard error of "
                          f"about {100 / math.sqrt(2 * (mc.samples - 1)):.0f} %.")
        lines.append("")
        rows = [["Quantity", "Value"]]
        if mc.samples:
            rows.append(["Samples", str(mc.samples)])
        if mc.mean is not None:
            rows.append([f"{OUTPUT}, mean", f"{mc.mean:.6f} V"])
        rows += [["σ, Monte Carlo", f"{_mv(mc.sigma)} mV"],
                 ["σ, budget", f"{_mv(budget.sigma)} mV"],
                 ["Budget over Monte Carlo", f"{budget.ratio:.3f}"],
                 ["Verdict", "met" if budget.agrees else "FAILED"]]
        lines += _table(rows)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="angtrim.mismatch")
    parser.add_argument("--mc", type=Path,
                        help="bench folder of the Monte Carlo run (make mc)")
    parser.add_argument("--mc-samples", type=int, default=MC_SAMPLES,
                        help="samples that the folder must hold")
    parser.add_argument("--mc-sigma", type=float, help="Monte Carlo sigma of vref (V)")
    parser.add_argument("--mc-mean", type=float, help="Monte Carlo mean of vref (V)")
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    if args.mc and args.mc_sigma is not None:
        parser.error("--mc and --mc-sigma exclude each other")
    if args.mc_mean is not None and args.mc_sigma is None:
        parser.error("--mc-mean needs --mc-sigma")
    if args.mc_sigma is not None and not args.mc_sigma > 0:
        parser.error("--mc-sigma must be positive")

    try:
        monte_carlo = None
        if args.mc:
            monte_carlo = read_monte_carlo(args.mc, args.mc_samples)
        elif args.mc_sigma is not None:
            monte_carlo = MonteCarlo(sigma=args.mc_sigma, mean=args.mc_mean)
        result = budget(args.work, monte_carlo=monte_carlo)
        document = rst_report(result, "python3 -m angtrim.mismatch " + " ".join(
            argv if argv is not None else sys.argv[1:]))
    except (MismatchError, RegionError, SpiceError, BlockError, KitError, OSError,
            jinja2.TemplateError) as error:
        print(f"angtrim.mismatch: error: {error}", file=sys.stderr)
        return 1

    print(text_report(result), end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(document)
    if not result.agrees:
        print(f"angtrim.mismatch: the budget is {result.ratio:.3f} of the Monte Carlo "
              f"sigma, outside {AGREE * 100:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
