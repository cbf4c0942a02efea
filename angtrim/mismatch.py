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

ROOT       = Path(__file__).resolve().parent.parent
WORK       = ROOT / "build" / "mismatch"
MC_STATS   = ROOT / "benches" / "mc_stats.py"
BIAS_SPLIT = ROOT / "benches" / "bias_split.py"

# Operating point, that of the vref bench at tt
KIT     = "sky130A"
TOP     = "vthref"
PROCESS = "tt"
TEMP    = 27.0
VDD     = 3.3
OUTPUT  = "vref"
BIAS_AT = 0.6        # V on every bias output in the bias run, as in the bias bench

# Limits
DELTA         = 1e-3    # V, gate-lead step of the central difference
DRIFT         = 0.1     # V, largest move of a voltage under one step
STATE         = 1e-3    # V, largest difference between the nominal runs
CURRENT_DRIFT = 0.1     # largest relative move of a current under one step
CURRENT_STATE = 1e-3    # largest relative difference of a current between the nominal runs
AREA          = 100.0   # µm², least total gate area of a matched member
MATTERS       = 0.01    # share of the variance at which a small member matters
BIAS_SHOWN    = 0.001   # share from which a member stands in the bias member table
AGREE         = 0.25    # largest relative difference to the Monte Carlo sigma
WORKERS       = 2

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


def offset_deck(model_header, cells, bench, nodes, found, vectors=(f"v({OUTPUT})",),
                temp_c=TEMP, vdd=VDD, delta=DELTA):
    """One run that steps the source of every element to +δ and -δ."""
    printed = f"print {' '.join(vectors)}"
    control = ["set numdgt=12", "op", f"echo {LABEL} nominal", printed, "destroy all"]
    for element in found:
        for sign, value in (("plus", delta), ("minus", -delta)):
            control += [f"alter {element.source} dc={value:.9g}", "op",
                        f"echo {LABEL} {element.path} {sign}", printed, "destroy all"]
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


def read_offsets(log, paths, vectors=(f"v({OUTPUT})",)):
    """Every vector of the nominal op and of both steps of every path.

    Returns the nominal values by vector, and by path the pair of plus and
    minus values of every vector.
    """
    vectors = tuple(vector.lower() for vector in vectors)
    label = re.compile(rf"^\s*{LABEL}\s+(?:(nominal)|(\S+)\s+(plus|minus))\s*$")
    names = "|".join(re.escape(vector) for vector in vectors)
    value = re.compile(rf"^\s*({names})\s*=\s*(\S+)\s*$", re.I)
    started = re.compile(rf"^\s*({names})", re.I)
    values, current = {}, None

    def close():
        missing = [vector for vector in vectors if vector not in values[current]]
        if missing:
            raise MismatchError(f"no {missing[0]} after '{' '.join(current)}'")

    for line in log.splitlines():
        found = label.match(line)
        if found:
            if current is not None:
                close()
            current = ("nominal",) if found.group(1) else (found.group(2), found.group(3))
            if current in values:
                raise MismatchError(f"'{' '.join(current)}' is printed twice")
            values[current] = {}
            continue
        found = value.match(line)
        if found:
            vector = found.group(1).lower()
            if current is None:
                raise MismatchError(f"{vector} printed without a label: '{line.strip()}'")
            if vector in values[current]:
                raise MismatchError(f"{vector} is printed twice after "
                                    f"'{' '.join(current)}'")
            values[current][vector] = _number(found.group(2),
                                              f"{vector} of '{' '.join(current)}'")
            if len(values[current]) == len(vectors):
                current = None
        elif started.match(line.strip()):
            raise MismatchError(f"unparsed line '{line.strip()}'")
    if current is not None:
        close()
    if ("nominal",) not in values:
        raise MismatchError(f"the nominal {vectors[0]} was not printed")
    wanted = {(path, sign) for path in paths for sign in ("plus", "minus")}
    missing = sorted(wanted - values.keys())
    if missing:
        raise MismatchError(f"no {vectors[0]} for {' '.join(missing[0])}"
                            + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    extra = sorted(set(values) - wanted - {("nominal",)})
    if extra:
        raise MismatchError(f"{vectors[0]} printed for unknown '{' '.join(extra[0])}'")
    steps = {path: {vector: (values[(path, "plus")][vector], values[(path, "minus")][vector])
                    for vector in vectors}
             for path in paths}
    return values[("nominal",)], steps


def sensitivities(nominal, steps, delta=DELTA, limit=DRIFT, what="the output"):
    """Central difference of every path, checked to stay at the operating point."""
    result = {}
    for path, (plus, minus) in steps.items():
        moved = max(abs(plus - nominal), abs(minus - nominal))
        if moved > limit:
            raise MismatchError(f"a step of {delta * 1e3:g} mV in {path} moves {what} "
                                f"by {moved:.4g} against {limit:.4g}, so an op left the "
                                "operating point")
        result[path] = (plus - minus) / (2 * delta)
    return result


def vector_node(vector):
    """Name that print all gives a printed vector, and whether it is a current."""
    found = re.fullmatch(r"([vi])\((\S+)\)", vector)
    if not found:
        raise MismatchError(f"{vector} is neither v(node) nor i(source)")
    kind, name = found.groups()
    return (f"{name}#branch", True) if kind == "i" else (name, False)


def measure(model_header, cells, bench, found, folder, vectors=(f"v({OUTPUT})",),
            temp_c=TEMP, vdd=VDD, delta=DELTA):
    """Node voltages, and the sensitivity of every vector to every element's lead.

    A voltage may drift by DRIFT under one step and a current by
    CURRENT_DRIFT of its value, and the runs must share their nominal
    state to STATE or CURRENT_STATE.
    """
    folder = Path(folder)
    vectors = tuple(vector.lower() for vector in vectors)
    nodes = read_nodes(run(nominal_deck(model_header, cells, bench, temp_c, vdd),
                           folder / "nominal"))
    limits = {}
    for vector in vectors:
        name, current = vector_node(vector)
        if name not in nodes:
            raise MismatchError(f"the operating point printed no {name}")
        scale = abs(nodes[name]) if current else 1.0
        if not scale > 0:
            raise MismatchError(f"{vector} is 0 at the operating point")
        limits[vector] = (name, (CURRENT_DRIFT if current else DRIFT) * scale,
                          (CURRENT_STATE if current else STATE) * scale)
    parts = [found[start::WORKERS] for start in range(WORKERS)]
    parts = [part for part in parts if part]

    def one(index):
        deck = offset_deck(model_header, cells, bench, nodes, parts[index], vectors,
                           temp_c, vdd, delta)
        log = run(deck, folder / f"offsets{index}")
        return read_offsets(log, [element.path for element in parts[index]], vectors)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, range(len(parts))))
    measured = {vector: {} for vector in vectors}
    for nominal, part in results:
        for vector, (name, drift, state) in limits.items():
            if abs(nominal[vector] - nodes[name]) > state:
                raise MismatchError(f"a run settled at {vector} = {nominal[vector]:.6g} "
                                    f"against {nodes[name]:.6g} of the nominal run")
            measured[vector].update(sensitivities(
                nodes[name], {path: pair[vector] for path, pair in part.items()},
                delta, drift, vector))
    return nodes, measured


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
    bias: "BiasBudget" = None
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

    @property
    def bias_agrees(self):
        return self.bias is None or self.bias.agrees


# ---------------------------------------------------------------------------
# Bias outputs
# ---------------------------------------------------------------------------

@dataclass
class BiasRow:
    """Signed contribution of every element of a row to every output, in A.

    With i = c + d for each output, an element that moves the outputs by
    x adds the variance of x across the outputs to var(d), and the square
    of the mean of x, less that variance over the output count, to var(c).
    These are the expectations of the Monte Carlo split, element by element.
    """
    key: tuple
    vectors: list
    areas: list

    @property
    def name(self):
        return "/".join(self.key)

    @property
    def width(self):
        return len(self.vectors[0])

    def output_variance(self, index):
        return sum(vector[index] ** 2 for vector in self.vectors)

    @property
    def variance(self):
        """Mean over the outputs."""
        return sum(self.output_variance(index) for index in range(self.width)) / self.width

    @property
    def between_variance(self):
        total_between = 0.0
        for vector in self.vectors:
            mean = sum(vector) / self.width
            total_between += sum((value - mean) ** 2 for value in vector) / (self.width - 1)
        return total_between

    @property
    def common_variance(self):
        means = sum((sum(vector) / self.width) ** 2 for vector in self.vectors)
        return means - self.between_variance / self.width

    @property
    def area(self):
        return sum(self.areas)


def bias_rows(outputs, depth):
    """Rows of the first `depth` fields of the key, largest mean variance first."""
    rows = {}
    for per_output in zip(*outputs):
        element = per_output[0].element
        key = element.key[:depth]
        row = rows.setdefault(key, BiasRow(key, [], []))
        row.vectors.append([entry.sensitivity * entry.sigma for entry in per_output])
        row.areas.append(element.area)
    return sorted(rows.values(), key=lambda row: (-row.variance, row.name))


@dataclass
class BiasMonteCarlo:
    split: object        # Split of bias_split
    source: str = "given by the caller"


@dataclass
class BiasBudget:
    names: tuple         # output pins
    nominal: tuple       # A, sink current of each output
    outputs: list        # per output, the entries in the same element order
    monte_carlo: BiasMonteCarlo = None
    members: list = field(init=False)
    sets: list = field(init=False)
    total: BiasRow = field(init=False)

    def __post_init__(self):
        if len(self.names) < 2 or len(self.outputs) != len(self.names):
            raise MismatchError(f"a bias budget needs two outputs or more, each with "
                                f"its entries ({len(self.names)} names, "
                                f"{len(self.outputs)} lists)")
        paths = [[entry.element.path for entry in output] for output in self.outputs]
        if any(order != paths[0] for order in paths[1:]):
            raise MismatchError("the outputs of the bias budget list different elements")
        self.members = bias_rows(self.outputs, 3)
        self.sets = bias_rows(self.outputs, 2)
        self.total = bias_rows(self.outputs, 0)[0]

    @property
    def mean(self):
        return sum(self.nominal) / len(self.nominal)

    def relative(self, variance):
        """sigma/mean of a variance, 0 for a negative common part."""
        return math.sqrt(max(variance, 0.0)) / self.mean

    @property
    def common(self):
        return self.relative(self.total.common_variance)

    @property
    def between(self):
        return self.relative(self.total.between_variance)

    def output(self, index):
        return math.sqrt(self.total.output_variance(index)) / self.nominal[index]

    def comparison(self):
        """Budget and Monte Carlo sigma/mean of every output and of both parts."""
        if self.monte_carlo is None:
            return []
        mc = self.monte_carlo.split
        if len(mc.totals) != len(self.names):
            raise MismatchError(f"the Monte Carlo split holds {len(mc.totals)} outputs, "
                                f"the budget {len(self.names)}")
        rows = [(name, self.output(index), mc.totals[index].value)
                for index, name in enumerate(self.names)]
        return rows + [("common", self.common, mc.common.value),
                       ("between", self.between, mc.between.value)]

    @property
    def agrees(self):
        return all(monte_carlo > 0 and abs(value / monte_carlo - 1) <= AGREE
                   for _, value, monte_carlo in self.comparison())


def bias_budget(model_header, text, found, stand, stepped, circuit, code, terms,
                shapes, factor, work, monte_carlo=None):
    """Sensitivity of every sink current to every lead, outputs at BIAS_AT."""
    names = tuple(pin for pin in circuit.pins if re.fullmatch(r"ibias\d+", pin))
    if len(names) < 2:
        raise MismatchError(f"{circuit.cell} has {len(names)} bias outputs, the split "
                            "needs two or more")
    vectors = tuple(f"i(v{name})" for name in names)
    bench = instance_line(circuit, code, BIAS_AT)
    nodes, measured = measure(model_header, insert_sources(text, found), bench,
                              stepped, work, vectors)

    # The sink current flows out of the held pin, against the source's
    # branch current, so every sign turns.
    outputs, nominal = [], []
    for vector in vectors:
        sensitivity = {path: -measured[vector][first] for path, first in stand.items()}
        outputs.append(entries(found, sensitivity, terms, shapes, nodes, factor))
        nominal.append(-nodes[vector_node(vector)[0]])
    if min(nominal) <= 0:
        raise MismatchError(f"a bias output sinks {min(nominal) * 1e9:.3g} nA at "
                            f"{BIAS_AT:g} V")
    return BiasBudget(names=names, nominal=tuple(nominal), outputs=outputs,
                      monte_carlo=monte_carlo)


def budget(work=WORK, kit_name=KIT, top=TOP, monte_carlo=None, bias_monte_carlo=None):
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
    sensitivity = {path: measured[f"v({OUTPUT})"][first] for path, first in stand.items()}
    bias = bias_budget(model_header, text, found, stand, stepped, circuits[top], code,
                       terms, shapes, factor, work / "bias", bias_monte_carlo)
    return Budget(nominal=nodes[OUTPUT], code=code, factor=factor,
                  entries=entries(found, sensitivity, terms, shapes, nodes, factor),
                  terms=terms, stepped=len(stepped), monte_carlo=monte_carlo,
                  bias=bias, seconds=time.monotonic() - start)


# ---------------------------------------------------------------------------
# Monte Carlo
# ---------------------------------------------------------------------------

def _script(script):
    if not Path(script).is_file():
        raise MismatchError(f"{script} is missing")
    spec = importlib.util.spec_from_file_location(Path(script).stem, script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _mc_stats(script=MC_STATS):
    return _script(script)


def read_monte_carlo(folder, samples=MC_SAMPLES, script=MC_STATS):
    stats = _mc_stats(script)
    try:
        values = stats.read_samples(folder, MC_FIGURE, samples)
        mean, sigma, _ = stats.spread(values)
    except stats.StatsError as error:
        raise MismatchError(f"Monte Carlo: {error}") from None
    return MonteCarlo(sigma=sigma, mean=mean, samples=len(values), source=str(folder))


def read_bias_monte_carlo(folder, samples=MC_SAMPLES, script=BIAS_SPLIT):
    module = _script(script)
    try:
        result = module.split(module.read_table(folder, expected=samples))
    except module.SplitError as error:
        raise MismatchError(f"bias Monte Carlo: {error}") from None
    return BiasMonteCarlo(split=result, source=str(folder))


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
    bias = budget.bias
    if bias:
        lines += ["", f"bias outputs at {BIAS_AT:g} V, sigma/mean:"]
        lines += [f"  {name:10s} {bias.nominal[index] * 1e9:8.3f} nA  "
                  f"{_percent(bias.output(index), 3)}"
                  for index, name in enumerate(bias.names)]
        lines += [f"  {'common':10s} {'':11s} {_percent(bias.common, 3)}",
                  f"  {'between':10s} {'':11s} {_percent(bias.between, 3)}"]
        for name, value, monte_carlo in bias.comparison():
            lines.append(f"  {name:10s} budget/Monte Carlo = {value / monte_carlo:.3f}")
        if bias.monte_carlo:
            lines.append(f"  {'within' if bias.agrees else 'NOT within'} {AGREE * 100:g} % "
                         f"of {bias.monte_carlo.source}")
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
    if budget.bias is not None:
        lines += bias_sections(budget, 8)
    return "\n".join(lines) + "\n"


def _signed(variance, mean):
    """sigma/mean in percent, negative for a negative variance."""
    value = math.copysign(math.sqrt(abs(variance)) / mean * 100, variance)
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def _share(part, whole):
    if not whole:
        return "-"
    text = _percent(part / whole)
    return "0.0 %" if text == "-0.0 %" else text


def _shown(row, total):
    """Whether a row holds BIAS_SHOWN of the output variance or of either part."""
    return max(abs(_fraction(row.variance, total.variance)),
               abs(_fraction(row.common_variance, total.common_variance)),
               abs(_fraction(row.between_variance, total.between_variance))) >= BIAS_SHOWN


def _rest(rows, total, what):
    if not rows:
        return ""
    share = _percent(sum(row.variance for row in rows) / total.variance, 3)
    if len(rows) == 1:
        return f" The other {what} holds {share} of the mean output variance."
    return (f" The other {len(rows)} {what}s hold {share} of the mean output "
            "variance together.")


def _bias_row(bias, row, total):
    return [row.name,
            *[_signed(row.output_variance(index), bias.nominal[index])
              for index in range(len(bias.names))],
            _signed(row.common_variance, bias.mean),
            _share(row.common_variance, total.common_variance),
            _signed(row.between_variance, bias.mean),
            _share(row.between_variance, total.between_variance)]


def bias_sections(budget, first):
    bias, total = budget.bias, budget.bias.total
    count = len(bias.names)
    heading = ["Block/set", *[f"{name} (%)" for name in bias.names], "Common (%)",
               "Share of common", "Between (%)", "Share of between"]

    lines = _section(first, "Bias outputs")
    lines += [
        f"A second run steps the same sources with every bias output held at "
        f"{BIAS_AT:g} V, as in the bias bench, at {PROCESS}, {TEMP:g} °C, {VDD:g} V and "
        f"code {budget.code}. It gives the sensitivity of each sink current. Each "
        "current is read as i = c + d, where c is common to the outputs and d belongs "
        "to one output alone. An element that moves the outputs by x (sensitivity "
        f"times σ, one value an output) adds the variance of x across the {count} "
        f"outputs (divided by {count - 1}) to var(d), and the square of the mean of x "
        f"less 1/{count} of that to var(c). These are the expected values of the "
        "split of the Monte Carlo samples, element by element. A row whose elements "
        "move the outputs apart has a negative common part, which is given as a "
        "negative σ.",
        "",
        f"The sink currents at {BIAS_AT:g} V and their spread are given below, as σ/mean "
        "of each output and of both parts.", ""]
    rows = [["Quantity", "Nominal (nA)", "σ (nA)", "σ/mean"]]
    for index, name in enumerate(bias.names):
        sigma = math.sqrt(total.output_variance(index))
        rows.append([name, f"{bias.nominal[index] * 1e9:.3f}", f"{sigma * 1e9:.3f}",
                     _percent(bias.output(index), 3)])
    rows += [["common part", f"{bias.mean * 1e9:.3f}",
              f"{bias.common * bias.mean * 1e9:.3f}", _percent(bias.common, 3)],
             ["between part", f"{bias.mean * 1e9:.3f}",
              f"{bias.between * bias.mean * 1e9:.3f}", _percent(bias.between, 3)]]
    lines += _table(rows)

    lines += _section(first + 1, "Bias sets")
    shown = [row for row in bias.sets if _shown(row, total)]
    left = [row for row in bias.sets if row not in shown]
    lines += [f"The sets that hold at least {BIAS_SHOWN * 100:g} % of the mean output "
              "variance, of the common or of the between part are listed below, largest "
              "mean variance of the outputs first. Each contribution is σ/mean in "
              "percent, and the shares are those of the variance of the common and of "
              "the between part." + _rest(left, total, "set"), ""]
    lines += _table([heading] + [_bias_row(bias, row, total) for row in shown])

    lines += _section(first + 2, "Bias members")
    shown = [row for row in bias.members if _shown(row, total)]
    left = [row for row in bias.members if row not in shown]
    lines += [f"The members that hold at least {BIAS_SHOWN * 100:g} % of the mean output "
              "variance, of the common or of the between part are listed below, with "
              "their total gate area." + _rest(left, total, "member"), ""]
    lines += _table([["Block/set/member", "Gate area (µm²)", *heading[1:]]]
                    + [[row.name, f"{row.area:g}", *_bias_row(bias, row, total)[1:]]
                       for row in shown])

    lines += _section(first + 3, "Bias Monte Carlo comparison")
    mc = bias.monte_carlo
    if mc is None:
        lines.append("No Monte Carlo split was given, so the bias budget is not compared.")
        return lines
    split = mc.split
    lines += [f"The budget is compared below with the split of {split.samples} Monte "
              f"Carlo samples of the bias bench ({mc.source}), with the "
              f"{split.confidence * 100:g} % interval of each Monte Carlo figure. Each must agree within {AGREE * 100:g} %.", ""]
    rows = [["Quantity", "Monte Carlo σ/mean", "Interval", "Budget σ/mean",
             "Budget over Monte Carlo"]]
    estimates = list(split.totals) + [split.common, split.between]
    for (name, value, monte_carlo), estimate in zip(bias.comparison(), estimates):
        rows.append([name, _percent(monte_carlo, 3),
                     f"{estimate.low * 100:.3f} to {estimate.high * 100:.3f} %",
                     _percent(value, 3),
                     f"{value / monte_carlo:.3f}" if monte_carlo > 0 else "-"])
    rows.append(["Verdict", "", "", "", "met" if bias.agrees else "FAILED"])
    lines += _table(rows)
    return lines


def _fraction(part, whole):
    return part / whole if whole else 0.0


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="angtrim.mismatch")
    parser.add_argument("--mc", type=Path,
                        help="bench folder of the Monte Carlo run (make mc)")
    parser.add_argument("--bias-mc", type=Path,
                        help="bench folder of the bias Monte Carlo run (make biasmc)")
    parser.add_argument("--mc-samples", type=int, default=MC_SAMPLES,
                        help="samples that each Monte Carlo folder must hold")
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
        monte_carlo = bias_monte_carlo = None
        if args.mc:
            monte_carlo = read_monte_carlo(args.mc, args.mc_samples)
        elif args.mc_sigma is not None:
            monte_carlo = MonteCarlo(sigma=args.mc_sigma, mean=args.mc_mean)
        if args.bias_mc:
            bias_monte_carlo = read_bias_monte_carlo(args.bias_mc, args.mc_samples)
        result = budget(args.work, monte_carlo=monte_carlo,
                        bias_monte_carlo=bias_monte_carlo)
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
    status = 0
    if not result.agrees:
        print(f"angtrim.mismatch: the budget is {result.ratio:.3f} of the Monte Carlo "
              f"sigma, outside {AGREE * 100:g} %", file=sys.stderr)
        status = 1
    if not result.bias_agrees:
        print(f"angtrim.mismatch: the bias budget is not within {AGREE * 100:g} % of "
              "the Monte Carlo split", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
