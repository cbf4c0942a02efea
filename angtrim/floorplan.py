# ---------------------------------------------------------------------------
# floorplan.py  sets of a circuit block drawn as ringed macros
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from .blockspec import BlockError
from .circuit import RESISTORS, ResistorCall, load_circuit, render_body
from .cells import _resistor_ring, _ringed
from .devices import Finger, draw_row, dummy_finger, route_tracks
from .geometry import Cell, ContactArray, Label, Shape
from .primitives import (abba_pair, island_set, long_l, matched_array, mirror,
                         resistor_array, row_length, trim_array, trim_rows,
                         unit_finger)

SUBSTRATE = "vss"


@dataclass
class Macro:
    """One set of a block, drawn under its own rings.

    `nets` holds every net that the template gives its members, and
    `ring` the net of its outermost ring.
    """
    name: str
    form: str
    device: str
    cell: Cell
    ring: str | None
    nets: set
    pins: dict | None = None    # a block's pins: net to (edge, route3 end)


# ---------------------------------------------------------------------------
# Template calls
# ---------------------------------------------------------------------------

def template_calls(kit, circuit):
    """The calls of the block's own template, grouped by set.

    The resistors are one group under 'resistors'.
    """
    _, writer = render_body(kit, circuit)
    groups = {}
    for call in writer.calls:
        key = RESISTORS if isinstance(call, ResistorCall) else call.set_name
        groups.setdefault(key, []).append(call)
    return groups


def block_nets(groups):
    nets = set()
    for calls in groups.values():
        for call in calls:
            nets |= call_nets(call)
    return nets


def call_nets(call):
    if isinstance(call, ResistorCall):
        return set(call.ends) | {call.substrate}
    return {call.drain, call.gate, call.source, call.body}


# ---------------------------------------------------------------------------
# Primitive of each set
# ---------------------------------------------------------------------------

def set_form(circuit, name, calls):
    """The primitive that draws a set, from the nets of its members."""
    if name == RESISTORS:
        return "resistor_array"
    device_set = circuit.sets[name]
    if not device_set.ratios:
        return "switches"
    if any(call.name not in device_set.ratios for call in calls):
        return "trim_array"
    if len({call.body for call in calls}) > 1:
        return "island_set"
    if len(calls) == 1:
        return "long_l"
    first = calls[0]
    if all(call.gate == first.gate and call.source == first.source
           for call in calls) and first.source == first.body:
        return "mirror"
    if (len(calls) == 2 and calls[0].gate != calls[1].gate
            and calls[0].source == calls[1].source
            and calls[0].units == calls[1].units
            and calls[0].units % 2 == 0):
        return "abba_pair"
    return "matched_array"


def _named(cell, set_name, members=None):
    """Name the cell's matched sets after the block's set and members."""
    sets = cell.matched_sets
    for matched in sets:
        matched.name = set_name if len(sets) == 1 else \
            f"{set_name}_{matched.name}"
        if members:
            for member in matched.members:
                member["name"] = members.get(member["name"], member["name"])


def build_macro(kit, circuit, name, calls):
    """Draw one set with its rings, and return it as a Macro."""
    form = set_form(circuit, name, calls)
    title = f"{circuit.cell}_{name}"
    nets = set()
    for call in calls:
        nets |= call_nets(call)

    if form == "resistor_array":
        cell, ring = _resistors(kit, circuit, title, calls)
        return Macro(name, form, "res", cell, ring, nets)
    device_set = circuit.sets[name]
    device = device_set.device
    width, length = device_set.width_nm, device_set.length_nm
    stack = device_set.stack
    body = calls[0].body
    rails = None

    try:
        if form == "trim_array":
            cell, tracks, rails = _trim(kit, circuit, title, name, calls)
        elif form == "switches":
            cell, tracks = _switches(kit, title, device, width, length,
                                     calls, body)
        elif form == "long_l":
            call = calls[0]
            cell, tracks, rails = long_l(kit, title, device, width, length,
                                         call.units, call.source, call.gate,
                                         call.drain, body, set_name=name,
                                         stack=stack)
            _named(cell, name, {"a": call.name})
        elif form == "mirror":
            outputs = [call.drain for call in calls]
            cell, tracks, rails = mirror(kit, title, device, width, length,
                                         [call.units for call in calls], body,
                                         calls[0].gate, outputs, stack=stack)
            _named(cell, name, {f"m{index}": call.name
                                for index, call in enumerate(calls)})
        elif form == "abba_pair":
            a, b = calls
            cell, tracks = abba_pair(kit, title, device, width, length,
                                     a.units, a.source,
                                     {"a": a.gate, "b": b.gate},
                                     {"a": a.drain, "b": b.drain}, body)
            _named(cell, name, {"a": a.name, "b": b.name})
        elif form == "matched_array":
            members = {call.name: {"drain": call.drain, "gate": call.gate,
                                   "source": call.source} for call in calls}
            cell, tracks, rails = matched_array(
                kit, title, device, width, length, members,
                {call.name: call.units for call in calls}, body, stack=stack,
                set_name=name, quiet=circuit.layout.quiet,
                noisy=circuit.layout.noisy)
        else:
            members = {call.name: {"drain": call.drain, "gate": call.gate,
                                   "source": call.source, "body": call.body}
                       for call in calls}
            cell, _ = island_set(kit, title, device, width, length, members,
                                 {call.name: call.units for call in calls},
                                 SUBSTRATE, stack=stack, set_name=name)
            cell.labels = []
            return Macro(name, form, device, cell, SUBSTRATE, nets)
    except ValueError as error:
        raise BlockError(f"{circuit.path}: set '{name}': {error}") from None

    # the block labels its own pins, so the ring's label goes again
    _ringed(kit, cell, tracks, device, body, set(), rails)
    cell.labels = []
    return Macro(name, form, device, cell, body, nets)


def _trim(kit, circuit, title, name, calls):
    """A member and its binary trim units as one trim array."""
    device_set = circuit.sets[name]
    members = [call for call in calls if call.name in device_set.ratios]
    units = [call for call in calls if call.name not in device_set.ratios]
    if len(members) != 1:
        raise BlockError(f"{circuit.path}: set '{name}': a trim array holds "
                         "one member and its trim units")
    base = members[0]
    for bit, call in enumerate(units):
        if call.units != 2 ** bit or call.drain != base.drain or \
                call.source != base.source or call.body != base.body:
            raise BlockError(f"{circuit.path}: set '{name}': trim unit "
                             f"{call.name} must be bit {bit} of {2 ** bit} "
                             f"units on the drain and source of {base.name}")
    if base.source != base.body:
        raise BlockError(f"{circuit.path}: set '{name}': the trim array's "
                         "sources must be on its body")
    gates = [call.gate for call in units]
    names = ["base"] + [f"b{bit}" for bit in range(len(units))]
    counts = [base.units] + [2 ** bit for bit in range(len(units))]
    finger = unit_finger("a", "s", ["g"], "d")
    for rows in range(1, sum(counts) + 1, 2):
        longest = max(len(row) for row in trim_rows(names, counts, rows))
        if row_length(kit, finger, longest, device_set.length_nm, 1) <= \
                kit.rule("row_length_max"):
            break
    cell, tracks, rails = trim_array(kit, title, device_set.device,
                                     device_set.width_nm,
                                     device_set.length_nm, base.units,
                                     len(units), base.body, base.drain,
                                     base.gate, gates, rows)
    _named(cell, name, dict(zip(names, [base.name] +
                                [call.name for call in units])))
    return cell, tracks, rails


def _switches(kit, title, device, width, length, calls, rail):
    """Devices of their own nets in one row between two dummies, in the
    order of the template. They match nothing, so they name no set."""
    if len({call.body for call in calls}) > 1:
        raise ValueError("switches of one set need one body net")
    fingers = []
    for call in calls:
        fingers += [Finger(call.name, [call.source, call.gate, call.drain],
                           ["down"], ["down", "up"])
                    for _ in range(call.units)]
    cell = Cell(title)
    row = draw_row(kit, cell, device, [dummy_finger(1, rail)] + fingers +
                   [dummy_finger(1, rail)], width, length)
    return cell, route_tracks(kit, cell, row, width, rails=[rail])


def _resistors(kit, circuit, title, calls):
    if circuit.layout is None or circuit.layout.segment_nm is None:
        raise BlockError(f"{circuit.path}: key 'layout.segment': the "
                         "resistors have no segment length")
    widths = {circuit.resistors[call.name][0] for call in calls}
    if len(widths) > 1:
        raise BlockError(f"{circuit.path}: key 'resistors': the resistors of "
                         "one array need one width")
    segment = circuit.layout.segment_nm
    counts = [circuit.resistors[call.name][1] // segment for call in calls]
    substrates = {call.substrate for call in calls}
    if len(substrates) > 1:
        raise BlockError(f"{circuit.path}: the resistors of one array need "
                         "one substrate net")
    rail = substrates.pop()
    try:
        cell, tracks = resistor_array(kit, title, widths.pop(), segment,
                                      counts, [list(call.ends) for call in calls],
                                      rail)
    except ValueError as error:
        raise BlockError(f"{circuit.path}: resistors: {error}") from None
    _named(cell, RESISTORS, {f"r{index}": call.name
                             for index, call in enumerate(calls)})
    _resistor_ring(kit, cell, tracks, rail, set())
    cell.labels = []
    return cell, rail


# ---------------------------------------------------------------------------
# Child blocks as macros
# ---------------------------------------------------------------------------

def block_instances(kit, circuit):
    """Instance name and nets of each child block, by cell name."""
    body, _ = render_body(kit, circuit)
    found = {}
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or \
                words[-1] not in circuit.blocks:
            continue
        if words[-1] in found:
            raise BlockError(f"{circuit.path}: block {words[-1]} is placed "
                             "twice, and a layout places each block once")
        found[words[-1]] = (words[0], words[1:-1])
    missing = [name for name in circuit.blocks if name not in found]
    if missing:
        raise BlockError(f"{circuit.path}: the template never places block "
                         f"{', '.join(missing)}")
    return found


def block_macro(kit, circuit, cell_name, instance, nets):
    """A child block drawn from its own block file, with its pins on the
    parent's nets and its inner nets named INSTANCE_NET."""
    child = load_circuit(circuit.path.parent / f"{cell_name}.yaml")
    if child.layout is None:
        raise BlockError(f"{circuit.path}: block {cell_name} has no layout "
                         "section")
    if len(nets) != len(child.pins):
        raise BlockError(f"{circuit.path}: {instance} wires {len(nets)} nets "
                         f"to the {len(child.pins)} pins of {cell_name}")
    drawn = layout_block(kit, child)
    outer = dict(zip(child.pins, nets))

    def rename(net):
        return None if net is None else outer.get(net, f"{instance}_{net}")

    cell = Cell(f"{circuit.cell}_{instance}")
    cell.shapes = [Shape(s.layer, s.rect, rename(s.net)) for s in drawn.shapes]
    cell.contacts = [ContactArray(c.kind, c.rect, rename(c.net))
                     for c in drawn.contacts]
    cell.labels = [Label(label.layer, label.rect, rename(label.text))
                   for label in drawn.labels]
    box = drawn.extent()
    pins = {}
    for label in drawn.labels:
        if not label.pin:
            continue
        net = outer[label.text]
        if net in pins:
            raise BlockError(f"{circuit.path}: two pins of {instance} are on "
                             f"net {net}")
        edge = "top" if label.rect.y2 == box.y2 else "bottom"
        pins[net] = (edge, label.rect)
    return Macro(cell_name, "block", "block", cell, None, set(nets), pins)


def build_macros(kit, circuit):
    """Every placed set and child block of the block as a Macro, keyed by
    set or cell name, and the nets of the template."""
    groups = template_calls(kit, circuit)
    for name in circuit.sets:
        if name not in groups:
            raise BlockError(f"{circuit.path}: the template places no member "
                             f"of set '{name}'")
    nets = block_nets(groups)
    instances = block_instances(kit, circuit) if circuit.blocks else {}
    for _, wired in instances.values():
        nets |= set(wired)
    for key in ("quiet", "noisy"):
        unknown = [net for net in getattr(circuit.layout, key)
                   if net not in nets]
        if unknown:
            raise BlockError(f"{circuit.path}: key 'layout.{key}': "
                             f"{', '.join(unknown)} is no net of the block")
    macros = {name: build_macro(kit, circuit, name, calls)
              for name, calls in groups.items()}
    for cell_name, (instance, wired) in instances.items():
        macros[cell_name] = block_macro(kit, circuit, cell_name, instance,
                                        wired)
    return macros, nets



def check_row_order(circuit, macros):
    """Stop a block with an NMOS set in a row above a PMOS set, so that
    the vss rails lie under NMOS rows and the vdd rails over PMOS rows."""
    rows = circuit.layout.rows
    for upper in range(len(rows)):
        for name in rows[upper]:
            if macros[name].device != "nmos":
                continue
            for lower in range(upper):
                for other in rows[lower]:
                    if macros[other].device == "pmos":
                        raise BlockError(
                            f"{circuit.path}: key 'layout.rows[{upper}]': NMOS "
                            f"set '{name}' lies above the PMOS set '{other}' "
                            f"of layout.rows[{lower}]")


def layout_block(kit, circuit):
    """The block's cell, drawn from its block file and template."""
    from .router import route_block
    macros, nets = build_macros(kit, circuit)
    check_row_order(circuit, macros)
    cell, _ = route_block(kit, circuit.cell, circuit.layout.rows, macros,
                          circuit.pins, circuit.layout.quiet, nets,
                          circuit.layout.noisy, circuit.layout.pin_edge)
    return cell
