# ---------------------------------------------------------------------------
# circuit.py  circuit block files and their schematic netlists
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import yaml

from .blockspec import BlockError, _length_nm, load_block, read_block_file
from .devices import terminal_length
from .kit import KNOWN_KITS

TEMPLATE_DIR = Path(__file__).resolve().parent.parent / "templates"

KEYS = ("cell", "kit", "pins", "sets", "resistors", "trim_bits", "blocks",
        "params", "layout")
LAYOUT_KEYS = ("rows", "quiet", "noisy", "segment", "pin_edge")
PIN_EDGES = ("top", "bottom")
RESISTORS = "resistors"
SET_KEYS = ("device", "unit", "stack", "ratios", "region")
REGIONS = ("saturation", "linear", "conducting", "cutoff", "switch", "trim")
PLACEMENTS = ("members", "units")
RESISTOR_KEYS = ("w", "l")
DEVICES = ("nmos", "pmos")


@dataclass
class DeviceSet:
    name: str
    device: str
    width_nm: int
    length_nm: int
    stack: int
    ratios: dict
    regions: dict = field(default_factory=lambda: _regions(None, None, None))

    def region(self, member):
        """Intended region of a ratio member, or of a device placed by unit count."""
        if member in self.regions:
            return self.regions[member]
        return self.regions["members" if member in self.ratios else "units"]

    @property
    def width_um(self):
        return self.width_nm / 1000

    @property
    def length_um(self):
        return self.length_nm / 1000

    @property
    def square_ratio(self):
        """W/L of one unit with its stack, the unit of every member."""
        return self.width_nm / (self.length_nm * self.stack)


@dataclass
class Layout:
    rows: list
    quiet: list
    segment_nm: int | None = None
    noisy: list = field(default_factory=list)
    pin_edge: str | None = None


@dataclass
class Call:
    """One placement by the template: a member's units and their nets."""
    set_name: str
    name: str
    units: int
    drain: str
    gate: str
    source: str
    body: str


@dataclass
class ResistorCall:
    name: str
    ends: tuple
    substrate: str


@dataclass
class Circuit:
    path: Path
    cell: str
    kit: str
    pins: list
    sets: dict
    resistors: dict
    trim_bits: int
    blocks: list = field(default_factory=list)
    params: dict = field(default_factory=dict)
    layout: Layout | None = None

    def member(self, name):
        """The set that holds member `name`, and its unit count."""
        for device_set in self.sets.values():
            if name in device_set.ratios:
                return device_set, device_set.ratios[name]
        raise BlockError(f"{self.path}: no set has a member '{name}'")

    def square_ratio(self, name):
        """W/L of a whole member: units in parallel, each a stack."""
        device_set, units = self.member(name)
        return units * device_set.square_ratio


def _fail(path, key, problem):
    raise BlockError(f"{path}: key '{key}': {problem}")


def _whole(path, key, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        _fail(path, key, f"must be a whole number of at least {least}, "
                         f"got {value!r}")
    return value


def _mapping(path, key, value, allowed):
    if not isinstance(value, dict) or not value:
        _fail(path, key, "must be a mapping")
    unknown = sorted(set(value) - set(allowed))
    if unknown:
        _fail(path, f"{key}.{unknown[0]}", f"is not a known key "
                                          f"(known: {', '.join(allowed)})")
    return value


def _name(path, key, value):
    if not isinstance(value, str) or not value.isidentifier() or value != value.lower():
        _fail(path, key, f"must be a lower-case name, got {value!r}")
    return value


def _load_set(path, name, data):
    key = f"sets.{name}"
    _mapping(path, key, data, SET_KEYS)
    for required in ("device", "unit"):
        if required not in data:
            _fail(path, f"{key}.{required}", "is missing")
    if data["device"] not in DEVICES:
        _fail(path, f"{key}.device", f"unknown device {data['device']!r} "
                                     f"(known: {', '.join(DEVICES)})")
    unit = _mapping(path, f"{key}.unit", data["unit"], ("w", "l"))
    for size in ("w", "l"):
        if size not in unit:
            _fail(path, f"{key}.unit.{size}", "is missing")
    # A set without ratios holds only devices that the template places
    # by unit count, such as trim bits and logic.
    ratios = data.get("ratios", {})
    if not isinstance(ratios, dict):
        _fail(path, f"{key}.ratios", "must map member names to unit counts")
    for member, units in ratios.items():
        _name(path, f"{key}.ratios", member)
        _whole(path, f"{key}.ratios.{member}", units, 1)

    # Only the member on the centre of a common-centroid row may have an
    # odd count, because every other member is split in two halves.
    odd = [member for member, units in ratios.items() if units % 2]
    if len(odd) > 1:
        _fail(path, f"{key}.ratios", f"members {', '.join(odd)} have odd unit "
                                     "counts, and at most one may; halve the "
                                     "unit width and double every count")
    return DeviceSet(name=name, device=data["device"],
                     width_nm=_length_nm(path, f"{key}.unit.w", unit["w"]),
                     length_nm=_length_nm(path, f"{key}.unit.l", unit["l"]),
                     stack=_whole(path, f"{key}.stack", data.get("stack", 1), 1),
                     ratios=dict(ratios),
                     regions=_regions(path, f"{key}.region", data.get("region"),
                                      ratios))


def _regions(path, key, value, ratios=()):
    """One region for the whole set, or one for members and one for units,
    with single members named apart where they differ."""
    regions = dict.fromkeys(PLACEMENTS, "saturation")
    if value is None:
        return regions
    if isinstance(value, dict):
        _mapping(path, key, value, PLACEMENTS + tuple(ratios))
        chosen = value
    else:
        chosen = dict.fromkeys(PLACEMENTS, value)
    for placement, region in chosen.items():
        if region not in REGIONS:
            where = key if not isinstance(value, dict) else f"{key}.{placement}"
            _fail(path, where, f"unknown region {region!r} "
                               f"(known: {', '.join(REGIONS)})")
        regions[placement] = region
    return regions


def load_circuit(path):
    path = Path(path)
    data = read_block_file(path)

    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        _fail(path, unknown[0], f"is not a circuit key (known: {', '.join(KEYS)})")
    for key in ("cell", "kit", "pins"):
        if key not in data or data[key] in (None, "", []):
            _fail(path, key, "is missing")
    if data["kit"] not in KNOWN_KITS:
        _fail(path, "kit", f"unknown kit '{data['kit']}' "
                           f"(known: {', '.join(KNOWN_KITS)})")
    if data["cell"] != path.stem:
        _fail(path, "cell", f"'{data['cell']}' differs from the file name")

    pins = data["pins"]
    if not isinstance(pins, list):
        _fail(path, "pins", "must be a list of names")
    for pin in pins:
        _name(path, "pins", pin)
    if len(set(pins)) != len(pins):
        _fail(path, "pins", "names a pin twice")

    sets = {name: _load_set(path, _name(path, "sets", name), value)
            for name, value in (data.get("sets") or {}).items()}
    resistors = {}
    for name, value in (data.get("resistors") or {}).items():
        key = f"resistors.{_name(path, 'resistors', name)}"
        _mapping(path, key, value, RESISTOR_KEYS)
        for size in RESISTOR_KEYS:
            if size not in value:
                _fail(path, f"{key}.{size}", "is missing")
        resistors[name] = (_length_nm(path, f"{key}.w", value["w"]),
                           _length_nm(path, f"{key}.l", value["l"]))

    # every instance name once
    seen = {}
    for device_set in sets.values():
        for member in device_set.ratios:
            if member in seen:
                _fail(path, f"sets.{device_set.name}.ratios.{member}",
                      f"is also a member of {seen[member]}")
            seen[member] = f"set {device_set.name}"
    for name in resistors:
        if name in seen:
            _fail(path, f"resistors.{name}", f"is also a member of {seen[name]}")

    blocks = data.get("blocks") or []
    if not isinstance(blocks, list):
        _fail(path, "blocks", "must be a list of cell names")
    for child in blocks:
        _name(path, "blocks", child)
        if not (path.parent / f"{child}.yaml").is_file():
            _fail(path, "blocks", f"cell '{child}' has no block file beside this one")

    params = data.get("params") or {}
    if not isinstance(params, dict):
        _fail(path, "params", "must map names to numbers")
    for name, value in params.items():
        _name(path, "params", name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            _fail(path, f"params.{name}", f"must be a number, got {value!r}")

    layout = None
    if "layout" in data:
        layout = _load_layout(path, data["layout"], sets, resistors, blocks)

    return Circuit(path=path, cell=data["cell"], kit=data["kit"], pins=pins,
                   sets=sets, resistors=resistors,
                   trim_bits=_whole(path, "trim_bits", data.get("trim_bits", 0), 0),
                   blocks=blocks, params=params, layout=layout)


def _load_layout(path, data, sets, resistors, blocks=()):
    """Rows of sets from the bottom up, each from left to right.

    The block's resistors are placed together as one array, under the
    entry 'resistors', and a child block by its cell name. Quiet nets are
    checked against the template's nets when the layout is drawn.
    """
    _mapping(path, "layout", data, LAYOUT_KEYS)
    if RESISTORS in sets:
        _fail(path, f"sets.{RESISTORS}", "is the name of the resistor array "
                                         "in the layout")
    rows = data.get("rows")
    if not isinstance(rows, list) or not rows:
        _fail(path, "layout.rows", "must be a list of rows, each a list of sets")
    clash = sorted(set(sets) & set(blocks))
    if clash:
        _fail(path, f"sets.{clash[0]}", "is also the name of a block")
    placeable = set(sets) | set(blocks) | ({RESISTORS} if resistors else set())
    where = {}
    for index, row in enumerate(rows):
        key = f"layout.rows[{index}]"
        if not isinstance(row, list) or not row:
            _fail(path, key, f"must be a list of set names, got {row!r}")
        for name in row:
            if name not in placeable:
                _fail(path, key, f"names unknown set {name!r} (known: "
                                 f"{', '.join(sorted(placeable))})")
            if name in where:
                _fail(path, key, f"places set '{name}' again, after "
                                 f"layout.rows[{where[name]}]")
            where[name] = index
    missing = sorted(placeable - set(where))
    if missing:
        _fail(path, "layout.rows", f"never places {', '.join(missing)}")

    quiet, noisy = (_net_list(path, f"layout.{key}", data.get(key, []))
                    for key in ("quiet", "noisy"))
    both = sorted(set(quiet) & set(noisy))
    if both:
        _fail(path, "layout.noisy", f"{', '.join(both)} is also a quiet net")

    segment = None
    if resistors:
        if "segment" not in data:
            _fail(path, "layout.segment", "is missing (segment length of "
                                          "the resistor array in um)")
        segment = _length_nm(path, "layout.segment", data["segment"])
        for name, (_, length) in resistors.items():
            if length % segment:
                _fail(path, "layout.segment", f"resistor {name} of "
                      f"{length / 1000:g} um is no whole number of segments")
    elif "segment" in data:
        _fail(path, "layout.segment", "the block has no resistors")
    edge = data.get("pin_edge")
    if edge is not None and edge not in PIN_EDGES:
        _fail(path, "layout.pin_edge", f"must be top or bottom, got {edge!r}")
    return Layout(rows=[list(row) for row in rows], quiet=list(quiet),
                  segment_nm=segment, noisy=list(noisy), pin_edge=edge)


def _net_list(path, key, nets):
    if not isinstance(nets, list):
        _fail(path, key, "must be a list of net names")
    for net in nets:
        _name(path, key, net)
    if len(set(nets)) != len(nets):
        _fail(path, key, "names a net twice")
    return nets


def load(path):
    """A block file of either kind: a test cell, which names its primitive,
    or a circuit, whose layout section places its sets."""
    data = read_block_file(path)
    return load_block(path) if "primitive" in data else load_circuit(path)


def is_circuit(path):
    """A block file without a primitive describes a circuit."""
    try:
        with open(path) as stream:
            data = yaml.safe_load(stream)
    except (OSError, yaml.YAMLError):
        return False
    return isinstance(data, dict) and "primitive" not in data


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

class Writer:
    """Instance lines for a template, from the sizes in the block file."""

    def __init__(self, kit, circuit):
        self.kit = kit
        self.circuit = circuit
        self.used = set()
        self.calls = []

    def _instances(self, name, device_set, units, d, g, s, b):
        if name in self.used:
            raise BlockError(f"{self.circuit.path}: instance '{name}' is "
                             "written twice by the template")
        self.used.add(name)
        model = self.kit.device(device_set.device)["model"]
        size = f"w={device_set.width_um:g} l={device_set.length_um:g}"
        stack = device_set.stack
        lines = []
        for index in range(units):
            nodes = ([d] + [f"{name}_{index}_{k}" for k in range(1, stack)] + [s])
            for k in range(stack):
                suffix = f"_{k}" if stack > 1 else ""
                drain = self.junction(device_set, shared=k > 0)
                source = self.junction(device_set, shared=k < stack - 1)
                lines.append(f"x{name}_{index}{suffix} {nodes[k]} {g} "
                             f"{nodes[k + 1]} {b} {model} {size} "
                             f"ad={drain[0]:g} as={source[0]:g} "
                             f"pd={drain[1]:g} ps={source[1]:g}")
        return "\n".join(lines)

    def junction(self, device_set, shared):
        """Area (um2) and perimeter (um) of one terminal as the finger draws it.

        Each unit is a diffusion strip of its own, so its outer terminals
        are whole. A terminal between two gates of a stack is shared, and
        extraction gives each of the two devices half of it.
        """
        length = terminal_length(self.kit)
        area = length * device_set.width_nm / 1e6
        perimeter = 2 * (length + device_set.width_nm) / 1e3
        if shared:
            return area / 2, perimeter / 2
        return area, perimeter

    def mos(self, member, d, g, s, b):
        device_set, units = self.circuit.member(member)
        lines = self._instances(member, device_set, units, d, g, s, b)
        self.calls.append(Call(device_set.name, member, units, d, g, s, b))
        return lines

    def unit(self, set_name, name, units, d, g, s, b):
        try:
            device_set = self.circuit.sets[set_name]
        except KeyError:
            raise BlockError(f"{self.circuit.path}: no set '{set_name}'") from None
        lines = self._instances(name, device_set, units, d, g, s, b)
        self.calls.append(Call(set_name, name, units, d, g, s, b))
        return lines

    def res(self, name, a, b, substrate):
        try:
            width, length = self.circuit.resistors[name]
        except KeyError:
            raise BlockError(f"{self.circuit.path}: no resistor '{name}'") from None
        if name in self.used:
            raise BlockError(f"{self.circuit.path}: instance '{name}' is "
                             "written twice by the template")
        self.used.add(name)
        self.calls.append(ResistorCall(name, (a, b), substrate))
        model = self.kit.device("res")["model"]
        return f"x{name} {a} {b} {substrate} {model} w={width / 1000:g} l={length / 1000:g}"

    def unused(self):
        named = {m for s in self.circuit.sets.values() for m in s.ratios}
        return sorted((named | set(self.circuit.resistors)) - self.used)


def render_circuit(kit, circuit, template_dir=TEMPLATE_DIR, loader=None, writer=None):
    """The subcircuit of the cell, preceded by those of its blocks.

    `writer` is the Writer class of every cell, for a caller that records
    what the templates place.
    """
    writer_class = writer or Writer
    loader = loader or (lambda child: load_circuit(circuit.path.parent / f"{child}.yaml"))
    body, _ = render_body(kit, circuit, template_dir, writer_class)

    children = {child: loader(child) for child in circuit.blocks}
    _check_body(circuit, body, children)
    rendered = [render_circuit(kit, child, template_dir, loader, writer_class)
                for child in children.values()]
    return "\n".join(rendered + [body])


def render_body(kit, circuit, template_dir=TEMPLATE_DIR, writer=None):
    """The cell's own subcircuit and the Writer that placed its members."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(template_dir)),
        undefined=jinja2.StrictUndefined, trim_blocks=True,
        lstrip_blocks=True, keep_trailing_newline=True)
    writer = (writer or Writer)(kit, circuit)
    template = environment.get_template(f"{circuit.cell}.spice.j2")
    body = template.render(cell=circuit.cell, pins=circuit.pins,
                           trim_bits=circuit.trim_bits, params=circuit.params,
                           mos=writer.mos, unit=writer.unit, res=writer.res)
    body = body.lstrip("\n")
    unused = writer.unused()
    if unused:
        raise BlockError(f"{circuit.path}: the template never places "
                         f"{', '.join(unused)}")
    first = body.splitlines()[0] if body else ""
    if first.split()[:2] != [".subckt", circuit.cell] or first.split()[2:] != circuit.pins:
        raise BlockError(f"{circuit.path}: the template's first line must be "
                         f"'.subckt {circuit.cell} {' '.join(circuit.pins)}'")
    return body, writer


def _check_body(circuit, body, children):
    """Every pin is wired and every block placed with its pin count."""
    lines = [line.split() for line in body.splitlines()[1:]
             if line.strip() and not line.startswith(("*", ".ends"))]
    used = {node for fields in lines for node in fields[1:]}
    unwired = [pin for pin in circuit.pins if pin not in used]
    if unwired:
        raise BlockError(f"{circuit.path}: the template leaves pins "
                         f"{', '.join(unwired)} unconnected")
    placed = set()
    for fields in lines:
        name = fields[-1]
        if fields[0].startswith("x") and name in children:
            wanted = len(children[name].pins)
            if len(fields) - 2 != wanted:
                raise BlockError(f"{circuit.path}: instance {fields[0]} of "
                                 f"{name} has {len(fields) - 2} nodes for "
                                 f"{wanted} pins")
            placed.add(name)
    missing = [name for name in children if name not in placed]
    if missing:
        raise BlockError(f"{circuit.path}: the template never places the "
                         f"blocks {', '.join(missing)}")


def netlist_file(kit, circuit, template_dir=TEMPLATE_DIR):
    source = (f"templates/{circuit.cell}.spice.j2 and "
              f"blocks/{circuit.kit}/{circuit.cell}.yaml")
    if circuit.blocks:
        source += " with its blocks"
    head = (f"* {circuit.cell}.spice  schematic netlist of {circuit.cell}\n"
            f"* generated by angtrim.circuit from {source}\n\n")
    return head + render_circuit(kit, circuit, template_dir)
