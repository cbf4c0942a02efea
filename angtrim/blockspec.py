# ---------------------------------------------------------------------------
# blockspec.py  block YAML files and their checks
# ---------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import yaml

from .kit import KNOWN_KITS


class BlockError(ValueError):
    """A block file that cannot be built; the message names file and key."""


@dataclass
class Block:
    path: Path
    cell: str
    kit: str
    primitive: str
    device: str
    width_nm: int
    length_nm: int
    ratios: list
    fingers: int
    trim_bits: int
    pins: list
    nets: dict
    rows: int | None = 1
    stack: int = 1
    cascode: tuple | None = None
    members: dict | None = None

    @property
    def width_um(self):
        return self.width_nm / 1000

    @property
    def length_um(self):
        return self.length_nm / 1000


PRIMITIVES = ("long_l", "mirror", "abba_pair", "trim_array",
              "resistor_array", "guard_ring", "matched_array", "island_set")
DEVICES = ("nmos", "pmos", "res")
KEYS = ("cell", "kit", "primitive", "device", "unit", "ratios", "fingers",
        "trim_bits", "rows", "stack", "cascode", "pins", "nets")

# primitives whose ratios name their members
NAMED = ("matched_array", "island_set")
STACKED = ("long_l", "mirror", "matched_array", "island_set")

# Net roles of each primitive: a kind of value and whether it is required.
# 'pair' maps members a and b to nets, 'device' holds one long-L device.
NET = "net"
NETS = "nets"
PAIR = "pair"
DEVICE = "device"
ENDS = "ends"
MEMBERS = "members"
ROLES = {
    "long_l":     {"rail": (NET, True), "source": (NET, True),
                   "gate": (NET, True), "drain": (NET, True),
                   "substrate": (NET, False)},
    "mirror":     {"rail": (NET, True), "gate": (NET, True),
                   "outputs": (NETS, True), "cascode_gate": (NET, False),
                   "inner": (NETS, False)},
    "matched_array": {"rail": (NET, True), "members": (MEMBERS, True)},
    "island_set": {"substrate": (NET, True), "members": (MEMBERS, True)},
    "abba_pair":  {"rail": (NET, True), "source": (NET, True),
                   "gates": (PAIR, True), "drains": (PAIR, True),
                   "substrate": (NET, False)},
    "trim_array": {"rail": (NET, True), "drain": (NET, True),
                   "gate": (NET, True), "bit_gates": (NETS, True),
                   "substrate": (NET, False)},
    "resistor_array": {"rail": (NET, True), "ends": (ENDS, True)},
    "guard_ring": {"nmos": (DEVICE, True), "pmos": (DEVICE, True)},
}
DEVICE_ROLES = ("rail", "source", "gate", "drain")
MEMBER_ROLES = {"matched_array": ("drain", "gate", "source"),
                "island_set": ("drain", "gate", "source", "body")}


def _fail(path, key, problem):
    raise BlockError(f"{path}: key '{key}': {problem}")


def _length_nm(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        _fail(path, key, f"must be a number in um, got {value!r}")
    if value <= 0:
        _fail(path, key, f"must be positive, got {value}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % 10:
        _fail(path, key, f"{value} um is off the 10 nm grid")
    return nm


def _check_nets(path, primitive, device, nets):
    """Check every net role of the primitive, return the nets named."""
    roles = ROLES[primitive]
    for role in nets:
        if role not in roles:
            _fail(path, f"nets.{role}", f"is not a role of {primitive} "
                                        f"(known: {', '.join(roles)})")
    named = set()
    for role, (kind, required) in roles.items():
        key = f"nets.{role}"
        if role not in nets:
            if required or (role == "substrate" and device == "pmos"):
                _fail(path, key, "is missing")
            continue
        value = nets[role]
        if kind == NET:
            values = [value]
        elif kind == NETS:
            if not isinstance(value, list) or not value:
                _fail(path, key, f"must be a list of net names, got {value!r}")
            values = value
        elif kind == ENDS:
            if (not isinstance(value, list) or not value
                    or any(not isinstance(pair, list) or len(pair) != 2
                           for pair in value)):
                _fail(path, key, "must be a list of [start, end] net pairs, "
                                 f"got {value!r}")
            values = [net for pair in value for net in pair]
        elif kind == MEMBERS:
            wanted = MEMBER_ROLES[primitive]
            if not isinstance(value, dict) or not value:
                _fail(path, key, f"must map member names to their nets, "
                                 f"got {value!r}")
            values = []
            for member, member_nets in value.items():
                if not isinstance(member_nets, dict) or \
                        sorted(member_nets) != sorted(wanted):
                    _fail(path, f"{key}.{member}", f"must map exactly "
                          f"{', '.join(wanted)} to net names, "
                          f"got {member_nets!r}")
                values += list(member_nets.values())
        else:
            wanted = ("a", "b") if kind == PAIR else DEVICE_ROLES
            if not isinstance(value, dict) or sorted(value) != sorted(wanted):
                _fail(path, key, f"must map exactly {', '.join(wanted)} "
                                 f"to net names, got {value!r}")
            values = list(value.values())
        for net in values:
            if not isinstance(net, str) or not net:
                _fail(path, key, f"must be a net name, got {net!r}")
        named |= set(values)
    return named


def read_block_file(path):
    """The mapping of a block file, or a BlockError that names the file."""
    path = Path(path)
    try:
        with open(path) as stream:
            data = yaml.safe_load(stream)
    except OSError as error:
        raise BlockError(f"{path}: cannot be read ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise BlockError(f"{path}: is not valid YAML ({error})") from None
    if not isinstance(data, dict):
        raise BlockError(f"{path}: must hold a mapping of keys")
    return data


def load_block(path):
    path = Path(path)
    data = read_block_file(path)

    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        _fail(path, unknown[0], f"is not a block key (known: {', '.join(KEYS)})")
    for key in ("cell", "kit", "primitive", "device", "unit", "pins", "nets"):
        if key not in data or data[key] in (None, "", []):
            _fail(path, key, "is missing")

    if data["kit"] not in KNOWN_KITS:
        _fail(path, "kit", f"unknown kit '{data['kit']}' "
                           f"(known: {', '.join(KNOWN_KITS)})")
    if data["primitive"] not in PRIMITIVES:
        _fail(path, "primitive", f"unknown primitive '{data['primitive']}'")
    if data["device"] not in DEVICES:
        _fail(path, "device", f"unknown device '{data['device']}'")
    if (data["device"] == "res") != (data["primitive"] == "resistor_array"):
        _fail(path, "device", f"'{data['device']}' does not suit a "
                              f"{data['primitive']}")
    if data["cell"] != path.stem:
        _fail(path, "cell", f"'{data['cell']}' differs from the file name")

    unit = data["unit"]
    if not isinstance(unit, dict):
        _fail(path, "unit", "must hold w and l")
    for key in ("w", "l"):
        if key not in unit:
            _fail(path, f"unit.{key}", "is missing")
    width = _length_nm(path, "unit.w", unit["w"])
    length = _length_nm(path, "unit.l", unit["l"])

    pins = data["pins"]
    if not isinstance(pins, list) or not all(isinstance(p, str) for p in pins):
        _fail(path, "pins", "must be a list of names")
    if len(set(pins)) != len(pins):
        _fail(path, "pins", "names a pin twice")
    if any(p != p.lower() for p in pins):
        _fail(path, "pins", "pin names are lower case")

    ratios = data.get("ratios", [1])
    names = None
    if data["primitive"] in NAMED:
        if not isinstance(ratios, dict) or not ratios:
            _fail(path, "ratios", f"must map member names to unit counts, "
                                  f"got {ratios!r}")
        names = list(ratios)
        ratios = list(ratios.values())
    if (not isinstance(ratios, list) or not ratios
            or any(isinstance(r, bool) or not isinstance(r, int) or r < 1
                   for r in ratios)):
        _fail(path, "ratios", f"must be positive whole numbers, got {ratios!r}")
    fingers = data.get("fingers", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        _fail(path, "fingers", f"must be a positive whole number, got {fingers!r}")
    if data["primitive"] == "abba_pair" and fingers % 2:
        _fail(path, "fingers", f"an ABBA pair needs an even count, got {fingers}")
    trim_bits = data.get("trim_bits", 0)
    if isinstance(trim_bits, bool) or not isinstance(trim_bits, int) or trim_bits < 0:
        _fail(path, "trim_bits", f"must be a whole number, got {trim_bits!r}")

    rows = data.get("rows")
    if data["primitive"] == "matched_array":
        if rows is not None and (isinstance(rows, bool)
                                 or not isinstance(rows, int) or rows < 1):
            _fail(path, "rows", f"must be a positive whole number, "
                                f"got {rows!r}")
    else:
        rows = 1 if rows is None else rows
        if (isinstance(rows, bool) or not isinstance(rows, int) or rows < 1
                or rows % 2 == 0):
            _fail(path, "rows", f"must be an odd whole number, got {rows!r}")
        if rows != 1 and data["primitive"] != "trim_array":
            _fail(path, "rows", f"a {data['primitive']} folds its rows "
                                "itself")

    stack = data.get("stack", 1)
    if isinstance(stack, bool) or not isinstance(stack, int) or stack < 1:
        _fail(path, "stack", f"must be a positive whole number, got {stack!r}")
    if stack != 1 and data["primitive"] not in STACKED:
        _fail(path, "stack", f"a {data['primitive']} has no stacked form")

    cascode = data.get("cascode")
    if cascode is not None:
        if data["primitive"] != "mirror":
            _fail(path, "cascode", "only a mirror has a cascode set")
        if not isinstance(cascode, dict) or sorted(cascode) != ["l", "w"]:
            _fail(path, "cascode", "must hold the cascode unit's w and l")
        cascode = (_length_nm(path, "cascode.w", cascode["w"]),
                   _length_nm(path, "cascode.l", cascode["l"]))

    nets = data["nets"]
    if not isinstance(nets, dict):
        _fail(path, "nets", "must map roles to net names")
    named = _check_nets(path, data["primitive"], data["device"], nets)
    if data["primitive"] == "mirror":
        outputs = nets["outputs"]
        if len(outputs) != len(ratios):
            _fail(path, "nets.outputs", f"names {len(outputs)} outputs for "
                                        f"{len(ratios)} ratios")
        if len(set(outputs)) != len(outputs):
            _fail(path, "nets.outputs", "names an output twice")
        inner = nets.get("inner")
        if (cascode is None) != (inner is None):
            _fail(path, "nets.inner", "names the drains under a cascode set "
                                      "of its own unit, and only those")
        if cascode is not None:
            if "cascode_gate" not in nets:
                _fail(path, "nets.cascode_gate", "is missing")
            if len(inner) != len(ratios) or len(set(inner)) != len(inner):
                _fail(path, "nets.inner", f"must name {len(ratios)} distinct "
                                          "nets, one a ratio")
    if names is not None:
        if list(nets["members"]) != names:
            _fail(path, "nets.members", f"must name the members of 'ratios' "
                                        f"in their order ({', '.join(names)})")
        odd = [name for name, count in zip(names, ratios) if count % 2]
        if len(odd) > 1:
            _fail(path, "ratios", f"members {', '.join(odd)} have odd unit "
                                  "counts, and at most one may, on the centre")
    if data["primitive"] == "trim_array":
        if len(nets["bit_gates"]) != trim_bits:
            _fail(path, "nets.bit_gates", f"names {len(nets['bit_gates'])} "
                                          f"gates for {trim_bits} trim bits")
        if len(ratios) != 1:
            _fail(path, "ratios", "holds one count, the base device's units")
    if data["primitive"] == "resistor_array":
        ends = [net for pair in nets["ends"] for net in pair]
        if len(nets["ends"]) != len(ratios):
            _fail(path, "nets.ends", f"names {len(nets['ends'])} resistors "
                                     f"for {len(ratios)} segment counts")
        if nets["rail"] in ends:
            _fail(path, "nets.ends", "puts an end on the rail")
        if any(start == end for start, end in nets["ends"]):
            _fail(path, "nets.ends", "puts both ends of a resistor on one net")
    missing = sorted(net for net in set(pins) - named)
    if missing:
        _fail(path, "pins", f"pins {missing} are on no net of 'nets'")

    return Block(path=path, cell=data["cell"], kit=data["kit"],
                 primitive=data["primitive"], device=data["device"],
                 width_nm=width, length_nm=length, ratios=ratios,
                 fingers=fingers, trim_bits=trim_bits, pins=pins, nets=nets,
                 rows=rows, stack=stack, cascode=cascode,
                 members=None if names is None else dict(nets["members"]))
